#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "harness.hpp"
#include "hop.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "margin.hpp"
#include "measure.hpp"
#include "params.hpp"

using namespace dipra;

namespace {

const double pi = std::acos(-1.0);

std::string binary;
std::string cases;
int passed = 0;
int failed = 0;

void check(bool condition, const std::string& name, const std::string& detail = "")
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << '\n';
    }
}

bool near(double value, double expected, double relative)
{
    return std::fabs(value - expected) <= relative * std::fabs(expected);
}

std::string show(double value)
{
    std::ostringstream text;
    text.precision(8);
    text << value;
    return text.str();
}

void checkNear(const std::string& name, double value, double expected, double relative)
{
    check(near(value, expected, relative), name, "got " + show(value) + ", expected " + show(expected));
}

// parameter files

struct Table {
    double vdd = 1.2;
    double cz = 25e-12;
    double cp = 1e-12;
    double rz = 25000;
    double current = 100e-6;
    double frequency = 3.0e9;  // every band flat at this, band 1 at frequency + bandStep
    double bandStep = 0;
    double qnet = 0;
    double stepQ = 0;
    double pumpEnable = 0;
    double bandSettle = 0;
    double pfdDelay = 150e-12;
    double pfdReset = 175e-12;
    double divDelay = 300e-12;
    std::string pumpV = "0 0.6 1.2";
    std::string pumpRow;      // empty: the current at every point
    std::string pumpDownRow;  // empty: as pumpRow
    std::string qnetV;        // empty: no qnet_v line, one net charge a state
    std::string qnetRow;
    double shareBelow = -1;   // negative: no pump_share or dummy_tau lines
    double shareAbove = 0;
    double dummyTau = 0;
};

std::string paramText(const Table& table)
{
    std::ostringstream text;
    text.precision(10);
    text << "dipra-params 1\ncorner unit\nvdd " << table.vdd << "\nfref 100e6\ncz " << table.cz << "\ncp " << table.cp
         << "\nctune 0.5e-12\n";
    for (int s = 0; s < 7; ++s) text << "rz " << s << ' ' << table.rz << '\n';
    text << "pump_v " << table.pumpV << '\n';
    std::istringstream grid(table.pumpV);
    int points = 0;
    for (double value; grid >> value;) ++points;
    for (const char* key : {"pump_up", "pump_dn"}) {
        for (int s = 0; s < 7; ++s) {
            text << key << ' ' << s;
            bool down = std::string(key) == "pump_dn";
            if (down && !table.pumpDownRow.empty()) {
                text << ' ' << table.pumpDownRow;
            } else if (!table.pumpRow.empty()) {
                text << ' ' << table.pumpRow;
            } else {
                for (int i = 0; i < points; ++i) text << ' ' << table.current;
            }
            text << '\n';
        }
    }
    if (!table.qnetV.empty()) text << "qnet_v " << table.qnetV << '\n';
    for (int s = 0; s < 7; ++s) {
        text << "pump_qnet " << s << ' ';
        if (table.qnetV.empty()) text << table.qnet << '\n';
        else text << table.qnetRow << '\n';
    }
    for (int s = 0; s < 7; ++s) text << "pump_enable " << s << ' ' << table.pumpEnable << '\n';
    if (table.shareBelow >= 0) {
        for (int s = 0; s < 7; ++s) text << "pump_share " << s << ' ' << table.shareBelow << ' ' << table.shareAbove << '\n';
        text << "dummy_tau " << table.dummyTau << '\n';
    }
    for (const auto& step : sequencerSteps()) text << "step_q " << step.first << ' ' << step.second << ' ' << table.stepQ << '\n';
    text << "osc_v 0 1.2\n";
    for (int b = 0; b < 16; ++b) {
        double f = table.frequency + (b == 1 ? table.bandStep : 0);
        text << "osc_f " << b << ' ' << f << ' ' << f << '\n';
    }
    text << "band_settle " << table.bandSettle << "\npfd_delay " << table.pfdDelay << "\npfd_reset " << table.pfdReset
         << "\ndiv_delay " << table.divDelay << '\n';
    return text.str();
}

Params makeParams(const Table& table)
{
    return parseParams(paramText(table), "unit");
}

// logic stand-in that notes the time of every fb rising edge
class EdgeLogic : public HeldLogic {
public:
    const Loop* loop = nullptr;
    std::vector<double> fbRises;
    void apply(const LogicInputs& inputs) override
    {
        if (inputs.fb && !seen.fb && loop) fbRises.push_back(loop->time());
        HeldLogic::apply(inputs);
    }
};

LogicOutputs pumpOn(int band = 0)
{
    return LogicOutputs{false, band, 0, true, false, false};
}

// parameter file

void testParamsGood()
{
    Params params = loadParams(cases + "/plan_typ.params");
    check(params.corner == "plan", "params: corner read");
    checkNear("params: rz 6", params.rz[6], 3125.0, 1e-6);
    checkNear("params: osc_f interpolated", params.frequency(6, 0.6), 2.846e9 + 6 * 26.5e6, 1e-9);
    checkNear("params: pump up at mid window, state 6", params.upCurrent(6, 0.6), 6.4e-3 * 1.004, 1e-3);
    check(params.stepCharges.size() == 8, "params: eight step_q lines");
}

void expectParamError(const std::string& name, const std::string& text, int line)
{
    try {
        parseParams(text, "case");
        check(false, name, "accepted");
    } catch (const ParamError& error) {
        std::string message = error.what();
        std::string tag = "case:" + std::to_string(line) + ":";
        check(message.rfind(tag, 0) == 0, name, "message '" + message + "' does not start with " + tag);
    }
}

// line number of the first line starting with prefix
int lineOf(const std::string& text, const std::string& prefix)
{
    std::istringstream input(text);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.rfind(prefix, 0) == 0) return number;
    }
    return -1;
}

std::string replaceLine(const std::string& text, const std::string& prefix, const std::string& replacement)
{
    std::istringstream input(text);
    std::ostringstream output;
    std::string line;
    bool done = false;
    while (std::getline(input, line)) {
        if (!done && line.rfind(prefix, 0) == 0) {
            done = true;
            if (!replacement.empty()) output << replacement << '\n';
        } else {
            output << line << '\n';
        }
    }
    return output.str();
}

void testParamsBad()
{
    std::string good = paramText(Table{});
    int total = 0;
    for (char c : good) total += c == '\n';

    expectParamError("params: garbled number", replaceLine(good, "cp ", "cp 1.0e-1x"), lineOf(good, "cp "));
    expectParamError("params: repeated row", replaceLine(good, "rz 4 ", "rz 3 25000"), lineOf(good, "rz 4 "));
    expectParamError("params: repeated keyword", replaceLine(good, "ctune", "vdd 1.2"), lineOf(good, "ctune"));
    expectParamError("params: unknown keyword", replaceLine(good, "ctune", "ctunes 0.5e-12"), lineOf(good, "ctune"));
    expectParamError("params: short table row", replaceLine(good, "pump_up 2 ", "pump_up 2 1e-4 1e-4"),
                     lineOf(good, "pump_up 2 "));
    expectParamError("params: grid not ascending", replaceLine(good, "osc_v", "osc_v 1.2 0"), lineOf(good, "osc_v"));
    expectParamError("params: step_q the sequencer never makes", replaceLine(good, "step_q 6 5", "step_q 5 6 0"),
                     lineOf(good, "step_q 6 5"));
    expectParamError("params: state out of range", replaceLine(good, "rz 6", "rz 7 1000"), lineOf(good, "rz 6"));
    expectParamError("params: wrong version", replaceLine(good, "dipra-params", "dipra-params 2"), 1);
    // a missing line is reported at the end of the file
    expectParamError("params: missing line", replaceLine(good, "cz ", ""), total - 1);
    expectParamError("params: empty value list", replaceLine(good, "vdd", "vdd"), lineOf(good, "vdd"));

    try {
        loadParams(cases + "/no_such_file.params");
        check(false, "params: missing file", "accepted");
    } catch (const ParamError&) {
        check(true, "params: missing file");
    }
}

void testStepCharge()
{
    Table table;
    Params params = makeParams(table);
    params.stepCharges = {{0, 6, -10e-15}, {6, 5, 1e-15}, {5, 4, 2e-15}, {4, 3, 3e-15},
                          {3, 2, 4e-15}, {2, 1, 5e-15}, {1, 0, 6e-15}, {6, 0, 20e-15}};
    checkNear("step_q: listed move", params.stepCharge(6, 0), 20e-15, 1e-12);
    checkNear("step_q: unlisted move down sums the steps", params.stepCharge(4, 1), 3e-15 + 4e-15 + 5e-15, 1e-12);
    checkNear("step_q: unlisted move up reverses the sign", params.stepCharge(2, 4), -(3e-15 + 4e-15), 1e-12);
    check(params.stepCharge(3, 3) == 0, "step_q: no move, no charge");
}

// margin

LoopGain gsmGain(double fref)
{
    // GSM filter of "Fast-Switching Adaptive Bandwidth Frequency Synthesizer using
    // a Loop Filter with Switched Zero-Resistor Array" (Thoka and Geiger),
    // section IV, with the gain set for its 40 kHz crossover
    LoopGain gain{1, 1, 1, 2.5e3, 3.98e-9, 758e-12, 0, 0};
    double scale = 1 / std::abs(gain.continuous(2 * pi * 40e3));
    gain.icp = scale;
    gain.fref = fref;
    return gain;
}

void testMarginGsm()
{
    Margin margin = phaseMargin(gsmGain(0));
    check(std::fabs(margin.degrees - 46.4) < 0.05, "margin: published GSM filter gives 46.4 deg",
          "got " + show(margin.degrees));
    checkNear("margin: GSM crossover 40 kHz", margin.crossoverHz, 40e3, 1e-4);

    // twice the gain moves the crossover and the margin
    LoopGain doubled = gsmGain(0);
    doubled.icp *= 2;
    Margin moved = phaseMargin(doubled);
    check(moved.crossoverHz > 60e3 && std::fabs(moved.degrees - 46.4) > 3, "margin: doubled gain moves the crossover");
}

void testMarginSampled()
{
    double continuous = phaseMargin(gsmGain(0)).degrees;
    double previous = 1e9;
    bool shrinking = true, below = true;
    for (double fref : {0.4e6, 1.6e6, 26e6, 400e6}) {
        double sampled = phaseMargin(gsmGain(fref)).degrees;
        double gap = std::fabs(sampled - continuous);
        shrinking = shrinking && gap < previous;
        below = below && sampled < continuous;
        previous = gap;
    }
    check(shrinking, "margin: sampled margin tends to the continuous one as fref grows");
    check(below, "margin: sampling only takes margin away");
    check(previous < 0.01, "margin: within 0.01 deg at 400 MHz", "gap " + show(previous));

    // Without Cp the loop is K (1 + s/wz) / s^2, whose alias sum has a closed
    // form, and the sampled margin is atan(sin(wT) / (wz T)) against atan(w / wz).
    LoopGain plain{1, 1, 1, 2.5e3, 3.98e-9, 0, 1e6, 0};
    plain.icp = 1 / std::abs(plain.continuous(2 * pi * 100e3));
    Margin sampledPlain = phaseMargin(plain);
    double omega = 2 * pi * sampledPlain.crossoverHz, zero = 1 / (2.5e3 * 3.98e-9), period = 1e-6;
    double expectedPlain = std::atan(std::sin(omega * period) / (zero * period)) * 180 / pi;
    check(std::fabs(sampledPlain.degrees - expectedPlain) < 0.05, "margin: alias sum of K (1 + s/wz) / s^2",
          "got " + show(sampledPlain.degrees) + ", expected " + show(expectedPlain));
    plain.fref = 0;
    Margin continuousPlain = phaseMargin(plain);
    check(std::fabs(continuousPlain.degrees - std::atan(2 * pi * 100e3 / zero) * 180 / pi) < 0.01,
          "margin: continuous K (1 + s/wz) / s^2");

    // a pure delay takes omega * delay
    LoopGain delayed = gsmGain(0);
    delayed.delay = 1e-6;
    double expected = continuous - 360 * 40e3 * 1e-6;
    check(std::fabs(phaseMargin(delayed).degrees - expected) < 0.05, "margin: delay of 1 us takes 14.4 deg");
}

void testWorstMargin()
{
    MarginCase a{6, 15, 31, 0.5, Margin{8e6, 50}};
    MarginCase b{2, 3, 30, 0.6, Margin{2e6, 40}};
    MarginCase first = worstMargin({a, b});
    MarginCase second = worstMargin({b, a});
    check(first.margin.degrees == 40 && first.state == 2 && first.band == 3, "worst margin: second of two");
    check(second.margin.degrees == 40 && second.state == 2 && second.band == 3, "worst margin: first of two");
}

void testWorstHop()
{
    Worst forward, backward;
    forward.offer(3.5, "a");
    forward.offer(4.5, "b");
    backward.offer(4.5, "b");
    backward.offer(3.5, "a");
    check(forward.hopUs == 4.5 && forward.what == "b", "worst hop: later and longer");
    check(backward.hopUs == 4.5 && backward.what == "b", "worst hop: earlier and longer");
}

// Both figures walk the one case list: every spread both ways and the four forced residuals.
void testFigureCases()
{
    const std::array<int, 7> nominal = {40, 40, 6, 8, 11, 15, 22};
    std::vector<FigureCase> cases = figureCases();
    check(cases.size() == 2 * 2187 + 4, "figure cases: 4374 spread hops and 4 forced", std::to_string(cases.size()));

    std::vector<std::tuple<int, int, std::array<int, 7>>> seen[2];
    FigureCase firstSpread = cases.front(), lastForced = cases.back();
    auto run = [&](const FigureCase& hop, const Schedule& schedule) {
        seen[schedule.oneStep].push_back({hop.from, hop.residual, hop.spread});
        if (!schedule.oneStep) {
            if (hop.residual == lastForced.residual && hop.from == lastForced.from) return 3.0;
            return hop.residual ? 1.2 : 1.0;
        }
        if (hop.residual == 1 && hop.from == 0) return 4.0;
        if (!hop.residual && hop.from == firstSpread.from && hop.spread == firstSpread.spread) return 2.5;
        return hop.residual ? 1.7 : 1.5;
    };
    HopFigures figures = hopFigures(nominal, run);
    check(seen[0] == seen[1] && seen[0].size() == cases.size(), "figure cases: both schedules see the same cases");
    int forced = 0;
    for (const auto& item : seen[1]) forced += std::get<1>(item) != 0;
    check(forced == 4, "figure cases: the one-step schedule takes the forced residuals", std::to_string(forced));
    check(figures.stepped.hopUs == 3.0 && figures.steppedForced.hopUs == 3.0 && figures.steppedSpread.hopUs == 1.0,
          "figure cases: stepped worst from the last case, a forced one");
    check(figures.oneStep.hopUs == 4.0 && figures.oneStepForced.hopUs == 4.0 && figures.oneStepSpread.hopUs == 2.5,
          "figure cases: one-step worst forced, its spread worst from the first case");
    check(figures.oneStep.what.find("one step") != std::string::npos &&
              figures.oneStep.what.find("forced") != std::string::npos,
          "figure cases: the one-step worst names its case", figures.oneStep.what);

    FigureCase spread;
    spread.spread = {-1, 1, 1, -1, 0, 1, -1};
    Schedule stepped = caseSchedule(spread, nominal, false);
    Schedule single = caseSchedule(spread, nominal, true);
    check(!stepped.oneStep && stepped.steps == std::array<int, 7>{34, 46, 7, 7, 11, 17, 19},
          "figure cases: stepped times spread each at -15, 0 or +15 %");
    check(single.oneStep && single.steps[0] == 34 + 46, "figure cases: one-step wide time from the spread t0 and t1",
          std::to_string(single.steps[0]));
    spread.spread = {1, -1, 0, 0, 0, 0, 0};
    check(caseSchedule(spread, nominal, true).steps[0] == 46 + 34, "figure cases: one-step spread, other order");
}

void testPlanMargin()
{
    // planned numbers give 67 deg nominal and 60 deg wide before sampling
    Params params = loadParams(cases + "/plan_typ.params");
    MarginCase worst = worstMargin(marginCases(params));
    check(worst.state == 6, "margin: plan numbers are worst in the wide state", "state " + std::to_string(worst.state));
    check(worst.margin.degrees > 50 && worst.margin.degrees < 62, "margin: plan numbers near 60 deg wide",
          show(worst.margin.degrees));
}

void testFlatBandFails()
{
    // every band flat: no Kvco anywhere, so no margin can be given
    Params params = makeParams(Table{});
    bool threw = false;
    try {
        marginCases(params);
    } catch (const std::runtime_error&) {
        threw = true;
    }
    check(threw, "margin: a band without Kvco fails instead of giving a figure");
}

// loop physics

void testDividerTiming()
{
    Table table;
    table.bandStep = 0.1e9;
    Params params = makeParams(table);
    EdgeLogic logic;
    logic.held = LogicOutputs{false, 0, 0, false, false, false};
    Loop loop(params, logic);
    loop.initialise(0.6, 0, false);
    logic.loop = &loop;

    // new channel presented just after compare edge k at t = 0
    logic.held.n31 = true;
    logic.held.band = 1;
    loop.evaluate();
    loop.run(9e-9);
    check(loop.oscillatorBand() == 0, "divider: band waits for the next compare edge");
    loop.run(45e-9);
    check(logic.fbRises.size() >= 3, "divider: fb edges seen");
    if (logic.fbRises.size() >= 3) {
        // 30 cycles at 3.0 GHz, then 31 at 3.1 GHz
        checkNear("divider: period k to k+1 holds 30 old cycles", logic.fbRises[0], 10e-9, 1e-6);
        // the band moves at the fb edge, div_delay after the oscillator edge, so
        // the new period starts with 300 ps at the old frequency
        double mixed = 300e-12 + (31 - 3.0e9 * 300e-12) / 3.1e9;
        checkNear("divider: period k+1 to k+2 holds 31 new cycles", logic.fbRises[1] - logic.fbRises[0], mixed, 1e-6);
        checkNear("divider: then 31 at 3.1 GHz again", logic.fbRises[2] - logic.fbRises[1], 10e-9, 1e-6);
    }
    check(loop.oscillatorBand() == 1, "divider: band taken at compare edge k+1");
}

void testDividerCount()
{
    Table table;
    table.frequency = 3.03e9;
    Params params = makeParams(table);
    HeldLogic logic;
    logic.held = LogicOutputs{false, 0, 0, false, false, false};
    Loop loop(params, logic);
    loop.initialise(0.6, 0, false);
    loop.run(1.005e-6);
    // 30 cycles at 3.03 GHz are 9.901 ns, so 101 edges up to 1.0 us and none more by 1.005 us
    check(loop.fbRisingEdges() == 101, "divider: 101 fb edges in 1 us at 3.03 GHz",
          std::to_string(loop.fbRisingEdges()));
}

void testResetStopsDivider()
{
    Params params = makeParams(Table{});
    EdgeLogic logic;
    logic.held = LogicOutputs{false, 0, 0, false, false, false};
    Loop loop(params, logic);
    loop.initialise(0.6, 0, false);
    logic.loop = &loop;
    loop.at(32e-9, [&] { loop.setResetN(false); });
    loop.at(100e-9, [&] { loop.setResetN(true); });
    loop.run(150e-9);
    bool quiet = true;
    for (double t : logic.fbRises) quiet = quiet && !(t > 32e-9 && t < 100e-9);
    check(quiet, "reset: no fb edge while rst_n is low");
    double first = 0;
    for (double t : logic.fbRises) {
        if (t > 100e-9) {
            first = t;
            break;
        }
    }
    checkNear("reset: fb restarts 14 cycles after release", first - 100e-9, 14 / 3.0e9 + 300e-12, 1e-6);
}

// A pump pulse of known length into Cp alone (Rz far larger than any time
// here): the oscillator runs slow or fast by a known amount in the first
// period, so fb lags or leads by exactly that.
void testPumpPulseIntoCp()
{
    for (int sign : {+1, -1}) {
        Table table;
        table.rz = 1e15;
        table.frequency = 3.0e9 * (1 - sign * 0.002);
        Params params = makeParams(table);
        HeldLogic logic;
        logic.held = pumpOn();
        Loop loop(params, logic);
        loop.initialise(0.6, 0, false);
        loop.run(10.5e-9 + 300e-12 + 150e-12 + 175e-12 + 0.1e-9);
        double pulse = 30 / table.frequency - 10e-9;
        double expected = 0.6 + table.current * pulse / table.cp;
        checkNear(sign > 0 ? "pump: up pulse into Cp alone" : "pump: dn pulse into Cp alone", loop.vtune() - 0.6,
                  expected - 0.6, 2e-3);
    }
}

// A long up pulse into the whole filter follows the closed-form step response.
void testFilterStepResponse()
{
    Table table;
    table.current = 20e-6;
    table.frequency = 3.0e9 / 1.8;  // fb comes 8 ns after the reference edge
    Params params = makeParams(table);
    HeldLogic logic;
    logic.held = pumpOn();
    Loop loop(params, logic);
    loop.initialise(0.3, 0, false);
    double upOn = 10e-9 + 150e-12;
    double probe = upOn + 6e-9;
    loop.run(probe);
    double t = probe - upOn;
    double total = table.cz + table.cp;
    double tau = table.rz * table.cz * table.cp / total;
    double expected =
        0.3 + table.current * t / total + table.current * table.rz * std::pow(table.cz / total, 2) * (1 - std::exp(-t / tau));
    checkNear("filter: current step response of Rz, Cz and Cp", loop.vtune() - 0.3, expected - 0.3, 1e-3);
    double zeroNode = 0.3 + table.current * t / total - table.current * table.rz * table.cz * table.cp / (total * total) * (1 - std::exp(-t / tau));
    checkNear("filter: Cz node lags by Rz's share", loop.vzero() - 0.3, zeroNode - 0.3, 2e-3);
}

// A step charge on Cp with the pump off decays through Rz into Cz.
void testChargeDischarge()
{
    Table table;
    table.stepQ = 50e-15;
    table.frequency = 3.0e9;
    Params params = makeParams(table);
    HeldLogic logic;
    logic.held = LogicOutputs{false, 0, 0, false, false, false};
    Loop loop(params, logic);
    loop.initialise(0.6, 0, false);
    loop.run(2e-9);
    logic.held.bw = 0x20 | 0x1f;  // state 6: 0 -> 6 puts step_q on vtune
    loop.evaluate();
    double start = loop.time();
    checkNear("charge: step_q jumps vtune by Q/Cp", loop.vtune() - 0.6, 50e-15 / table.cp, 1e-9);
    double total = table.cz + table.cp;
    double tau = table.rz * table.cz * table.cp / total;
    loop.run(start + tau);
    double final = 50e-15 / total;
    double expected = final + (50e-15 / table.cp - final) * std::exp(-1.0);
    checkNear("charge: RC discharge after one time constant", loop.vtune() - 0.6, expected, 1e-4);
    checkNear("charge: injected charge counted", loop.injectedCharge(), 50e-15, 1e-9);
}

// The up current falls off linearly from 0.9 V to nothing at vdd, so a long up
// pulse into Cp alone ramps to 0.9 V and then creeps towards the rail.
void testClippedPulse()
{
    Table table;
    table.rz = 1e15;
    table.cp = 1e-12;
    table.current = 1e-3;
    table.pumpV = "0 0.9 1.2";
    table.pumpRow = "1e-3 1e-3 0";
    table.frequency = 3.0e9 / 1.8;
    Params params = makeParams(table);
    HeldLogic logic;
    logic.held = pumpOn();
    Loop loop(params, logic);
    loop.initialise(0.5, 0, false);
    double upOn = 10e-9 + 150e-12;
    double ramp = table.cp * 0.4 / 1e-3;  // 0.4 ns to 0.9 V
    double tau = table.cp * 0.3 / 1e-3;   // 0.3 ns from there
    double probe = upOn + ramp + 1e-9;
    loop.run(probe);
    double expected = 1.2 - 0.3 * std::exp(-1e-9 / tau);
    checkNear("clip: vtune creeps to the rail as the table says", 1.2 - loop.vtune(), 1.2 - expected, 2e-3);
    loop.run(upOn + 7.5e-9);
    check(loop.vtune() <= 1.2 && loop.vtune() > 1.199, "clip: vtune ends at the rail, not past it");
}

// With the reference gone, the first fb edge turns dn on, the second finds it
// on, stops the pump and raises refmiss until the reference returns.
void testReferenceMiss()
{
    Table table;
    table.rz = 1e15;
    table.current = 20e-6;
    Params params = makeParams(table);
    HeldLogic logic;
    logic.held = pumpOn();
    Loop loop(params, logic);
    loop.initialise(0.6, 0, false);
    loop.setReferenceGaps({{25e-9, 55e-9}});
    loop.run(30e-9 + 1e-9);
    double before = loop.vtune();
    loop.run(40e-9 + 600e-12);
    check(loop.refmiss(), "refmiss: raised by the second fb edge without a reference edge");
    double during = loop.vtune();
    // dn from 30.15 ns to 40.15 ns, of which 0.85 ns before the first probe
    checkNear("refmiss: dn ran for one period", before - during, table.current * 9.15e-9 / table.cp, 1e-3);
    loop.run(55e-9);
    check(std::fabs(loop.vtune() - during) < 1e-9, "refmiss: pump stopped until the reference returns",
          show(during) + " then " + show(loop.vtune()));
    check(loop.refmiss(), "refmiss: held while the reference is away");
    loop.run(60e-9 + 1e-9);
    check(!loop.refmiss(), "refmiss: cleared after the next reference edge");
}

// With the pump off and fb 5 % fast, every extra fb edge finds dn on, the
// reset delay included, and raises refmiss once.
void testRefmissOnExtraEdges()
{
    Table table;
    table.frequency = 3.15e9;
    table.pfdReset = 400e-12;
    Params params = makeParams(table);
    HeldLogic logic;
    logic.held = LogicOutputs{false, 0, 0, false, true, false};
    Loop loop(params, logic);
    loop.initialise(0.6, 0, false);
    loop.run(2.005e-6);
    long extra = loop.fbRisingEdges() - loop.refRisingEdges();
    check(extra == 10, "refmiss: 10 extra fb edges in 2 us at 5 % fast", std::to_string(extra));
    check(loop.refmissRises() == extra, "refmiss: raised once for every extra fb edge",
          std::to_string(loop.refmissRises()) + " against " + std::to_string(extra));
}

// At zero phase error up and dn are both on for pfd_reset. Near a rail the
// side that has dropped out leaves the other one driving vtune off the rail,
// while at vdd/2 the tables balance and vtune stays put.
void testBothOnAtRail()
{
    Table table;
    table.rz = 1e15;
    table.pfdReset = 175e-12;
    table.pumpV = "0 0.1 0.6 1.1 1.2";
    table.pumpRow = "1e-3 1e-3 1e-3 1e-3 0";
    table.pumpDownRow = "0 1e-3 1e-3 1e-3 1e-3";
    Params params = makeParams(table);
    double tau = table.cp * 0.1 / 1e-3;  // 0.1 V of the table's ramp at 1 mA
    double rise = 0.1 * (1 - std::exp(-table.pfdReset / tau));

    for (double start : {0.0, 1.2, 0.6}) {
        HeldLogic logic;
        logic.held = pumpOn();
        Loop loop(params, logic);
        loop.initialise(start, 0, false);
        loop.run(15e-9);
        double moved = loop.vtune() - start;
        std::string name = "both on from " + show(start) + " V";
        if (start < 0.3) checkNear(name + ": up lifts vtune off the floor", moved, rise, 1e-2);
        if (start > 0.9) checkNear(name + ": dn pulls vtune off the top", moved, -rise, 1e-2);
        if (start == 0.6) check(std::fabs(moved) < 1e-6, name + ": no imbalance at vdd/2", show(moved));
    }
}

// The pump's net charge at zero phase error is added once a period.
void testQnet()
{
    Table table;
    table.rz = 1e15;
    table.qnet = -2e-15;
    Params params = makeParams(table);
    HeldLogic logic;
    logic.held = pumpOn();
    Loop loop(params, logic);
    loop.initialise(0.6, 0, false);
    loop.run(50e-9 + 1e-9);
    checkNear("qnet: added once a reference period", loop.injectedCharge(), 5 * -2e-15, 1e-9);
}

// With a qnet_v grid the net charge follows vtune, and the both-on interval
// no longer adds the rail imbalance that the grid already holds.
void testQnetGrid()
{
    Table table;
    table.rz = 1e15;
    table.qnetV = "0 0.3 0.6 0.9 1.2";
    table.qnetRow = "-8e-15 -6e-15 -2e-15 3e-15 9e-15";
    for (auto [start, expected] : {std::pair{0.9, 3e-15}, {0.3, -6e-15}, {0.45, -4e-15}, {1.05, 6e-15}}) {
        Params params = makeParams(table);
        HeldLogic logic;
        logic.held = pumpOn();
        Loop loop(params, logic);
        loop.initialise(start, 0, false);
        loop.run(10e-9 + 1e-9);
        checkNear("qnet grid: one period at " + show(start) + " V", loop.injectedCharge(), expected, 1e-3);
    }

    table.qnetRow = "0 0 0 0 0";
    table.pumpV = "0 0.1 0.6 1.1 1.2";
    table.pumpRow = "1e-3 1e-3 1e-3 1e-3 0";
    table.pumpDownRow = "0 1e-3 1e-3 1e-3 1e-3";
    for (double start : {0.0, 1.2}) {
        Params params = makeParams(table);
        HeldLogic logic;
        logic.held = pumpOn();
        Loop loop(params, logic);
        loop.initialise(start, 0, false);
        loop.run(15e-9);
        check(std::fabs(loop.vtune() - start) < 1e-6, "qnet grid: no extra both-on charge at " + show(start) + " V",
              show(loop.vtune() - start));
    }

    std::string good = paramText(table);
    expectParamError("qnet grid: short row", replaceLine(good, "pump_qnet 3 ", "pump_qnet 3 0 0 0 0"),
                     lineOf(good, "pump_qnet 3 "));
    expectParamError("qnet grid: negative grid order", replaceLine(good, "qnet_v", "qnet_v 0 0.6 0.3 0.9 1.2"),
                     lineOf(good, "qnet_v"));
    std::string plain = paramText(Table{});
    expectParamError("qnet grid: several values without qnet_v", replaceLine(plain, "pump_qnet 2 ", "pump_qnet 2 0 0 0"),
                     lineOf(plain, "pump_qnet 2 "));
    expectParamError("qnet grid: repeated qnet_v", replaceLine(good, "ctune", "qnet_v 0 1.2"), lineOf(good, "qnet_v"));
}

// The legs' drain nodes rest at the dummy node, which follows vtune slowly. After a net
// charge has moved vtune, each out switch that closes pulls vtune back by the capacitive
// divider of half the sharing capacitance and Cp, with the capacitance of its side of the dummy.
void testPumpShare()
{
    Table table;
    table.rz = 1e15;
    table.cp = 1e-12;
    table.qnet = 100e-15;
    table.pfdDelay = 150e-12;
    table.pfdReset = 175e-12;
    double kick = table.qnet / table.cp;

    for (auto [below, above, tau] : {std::tuple{2e-12, 0.5e-12, 1.0}, {0.5e-12, 2e-12, 1.0}, {2e-12, 0.5e-12, 20e-9}}) {
        table.shareBelow = below;
        table.shareAbove = above;
        table.dummyTau = tau;
        Params params = makeParams(table);
        HeldLogic logic;
        logic.held = pumpOn();
        Loop loop(params, logic);
        loop.initialise(0.6, 0, false);
        loop.run(20e-9 + 1e-9);
        // the first period's kick left vtune above the dummy node, which followed for
        // 10 ns less the both-on time before the next switches closed
        double follow = 1 - std::exp(-(10e-9 - table.pfdReset) / tau);
        double offset = kick * (1 - follow);
        double keep = table.cp / (table.cp + 0.5 * above);
        double expected = 0.6 + (kick - offset) + offset * keep * keep + kick;
        std::string name = "share: below " + show(below) + ", above " + show(above) + ", tau " + show(tau);
        checkNear(name, loop.vtune(), expected, 2e-4);
        check(loop.sharedCharge() < 0, name + ": charge taken from vtune", show(loop.sharedCharge()));
    }

    // none of it without the lines, or at zero phase error from rest
    table.shareBelow = -1;
    Params plain = makeParams(table);
    HeldLogic logic;
    logic.held = pumpOn();
    Loop loop(plain, logic);
    loop.initialise(0.6, 0, false);
    loop.run(20e-9 + 1e-9);
    checkNear("share: no lines, no sharing", loop.vtune(), 0.6 + 2 * kick, 1e-9);

    std::string good = paramText([] { Table t; t.shareBelow = 1e-12; t.dummyTau = 20e-9; return t; }());
    expectParamError("share: a missing state", replaceLine(good, "pump_share 3 ", ""), [&] {
        int total = 0;
        for (char c : good) total += c == '\n';
        return total - 1;
    }());
    expectParamError("share: without dummy_tau", replaceLine(good, "dummy_tau", ""), [&] {
        int total = 0;
        for (char c : good) total += c == '\n';
        return total - 1;
    }());
    expectParamError("share: negative capacitance", replaceLine(good, "pump_share 2 ", "pump_share 2 -1e-12 0"),
                     lineOf(good, "pump_share 2 "));
    expectParamError("share: zero dummy_tau", replaceLine(good, "dummy_tau", "dummy_tau 0"), lineOf(good, "dummy_tau"));
}

// Joining legs reach the new state's current with the pump_enable time.
void testPumpEnable()
{
    Table table;
    table.rz = 1e15;
    table.pumpEnable = 20e-9;
    table.current = 0.5e-3;
    table.frequency = 3.0e9 / 1.8;
    Params params = makeParams(table);
    HeldLogic logic;
    logic.held = pumpOn();
    Loop loop(params, logic);
    loop.initialise(0.3, 0, false);
    logic.held.bw = 0x01;  // 0 -> 1 at t = 0: half the current at first
    loop.evaluate();
    double upOn = 10e-9 + 150e-12;
    loop.run(upOn + 1e-9);
    double tau = 20e-9 / std::log(100.0);
    // current 0.5 mA * (1 - 0.5 exp(-t/tau)) from t = 0, integrated over the pulse
    auto integral = [&](double t) { return 0.5e-3 * (t + 0.5 * tau * std::exp(-t / tau)); };
    double expected = (integral(upOn + 1e-9) - integral(upOn)) / table.cp;
    checkNear("enable: joining legs ramp with pump_enable", loop.vtune() - 0.3, expected, 2e-3);
}

// measurement of a per-period trace

void testStepFigures()
{
    std::vector<TracePoint> rising = {{10e-9, 3.0e9},   {20e-9, 3.05e9},    {30e-9, 3.11e9},
                                      {40e-9, 3.102e9}, {50e-9, 3.0999e9}, {60e-9, 3.1e9}};
    StepFigures up = stepFigures(rising, 3.1e9);
    checkNear("stepfig: settle of a rising step", up.settleUs, 0.04, 1e-9);
    checkNear("stepfig: peak after the crossing", up.peakPpm, 10e6 / 3.1e9 * 1e6, 1e-9);

    std::vector<TracePoint> falling = {{10e-9, 3.1e9},    {20e-9, 3.02e9},  {30e-9, 2.995e9},
                                       {40e-9, 2.9998e9}, {50e-9, 3.0002e9}, {60e-9, 3.0e9}};
    StepFigures down = stepFigures(falling, 3.0e9);
    checkNear("stepfig: settle of a falling step", down.settleUs, 0.03, 1e-9);
    checkNear("stepfig: peak below the target", down.peakPpm, 5e6 / 3.0e9 * 1e6, 1e-9);

    bool threw = false;
    try {
        stepFigures({{10e-9, 3.0e9}, {20e-9, 3.05e9}}, 3.1e9);
    } catch (const MeasureError&) {
        threw = true;
    }
    check(threw, "stepfig: a trace that never crosses fails");
    threw = false;
    try {
        lastExceedance({{10e-9, 3.0e9}, {20e-9, 3.05e9}}, 3.1e9, 1e-6, 0);
    } catch (const MeasureError&) {
        threw = true;
    }
    check(threw, "stepfig: a trace that ends outside the tolerance fails");
}

// first zero crossing of vtune's deviation after the move into a state

std::vector<StateSample> ringing(double entry, double crossingCycles, double amplitude, double decay, double final)
{
    const double period = 10e-9;
    double omega = pi / 2 / (crossingCycles * period);
    std::vector<StateSample> samples;
    for (double t = 10e-9; t < entry + 1e-12; t += period) samples.push_back({t, 0.5, 5, 0});
    for (double t = samples.back().t + period; t < entry + 1.5e-6; t += period) {
        double centre = t - period / 2 - entry;
        samples.push_back({t, final + amplitude * std::exp(-centre / decay) * std::cos(omega * centre), 4, entry});
    }
    // the period that holds the move carries both states and is left out
    for (auto& sample : samples) {
        if (sample.state == 4) {
            sample.vtune = 2.0;
            break;
        }
    }
    return samples;
}

void expectCrossingError(const std::string& name, const std::vector<StateSample>& samples, int state)
{
    bool threw = false;
    try {
        firstCrossingCycles(samples, state, 10e-9);
    } catch (const MeasureError&) {
        threw = true;
    }
    check(threw, name);
}

void testFirstCrossing()
{
    // move at 45 ns, so the first whole period of state 4 ends at 60 ns
    auto above = ringing(45e-9, 12.3, 0.05, 150e-9, 0.77);
    checkNear("crossing: from above, 12.3 cycles", firstCrossingCycles(above, 4, 10e-9), 12.3, 0.01);
    auto below = ringing(45e-9, 4.6, -0.2, 100e-9, 0.35);
    checkNear("crossing: from below, 4.6 cycles", firstCrossingCycles(below, 4, 10e-9), 4.6, 0.01);

    // a state that creeps to its final value without crossing
    auto creeping = above;
    for (auto& sample : creeping) {
        if (sample.state == 4) sample.vtune = 0.77 + 0.05 * std::exp(-(sample.t - 45e-9) / 150e-9);
    }
    expectCrossingError("crossing: no crossing fails", creeping, 4);
    expectCrossingError("crossing: a state never entered fails", above, 3);
    auto drifting = above;
    for (auto& sample : drifting) sample.vtune += 0.01 * sample.t / 1e-6;
    expectCrossingError("crossing: a state that has not settled fails", drifting, 4);
    auto shortState = above;
    shortState.resize(shortState.size() - 140);
    expectCrossingError("crossing: too few periods for the final value fails", shortState, 4);
    auto backwards = above;
    std::swap(backwards[60].t, backwards[61].t);
    expectCrossingError("crossing: times that do not rise fail", backwards, 4);
}

// running the binary

struct Run {
    int status = -1;
    std::string output;
};

Run runBinary(const std::string& arguments)
{
    Run run;
    std::string command = binary + " " + arguments + " 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return run;
    char buffer[512];
    while (fgets(buffer, sizeof buffer, pipe)) run.output += buffer;
    int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

double figure(const std::string& output, const std::string& name)
{
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind(name + " = ", 0) == 0) return std::atof(line.c_str() + name.size() + 3);
    }
    return NAN;
}

void testCommandLine()
{
    std::string folder = "build/work/test_model";
    std::system(("mkdir -p " + folder).c_str());

    std::ofstream(folder + "/good.trace") << "# t f\n1e-8 3.0e9\n2e-8 3.11e9\n3e-8 3.1e9\n";
    Run good = runBinary("stepfig " + folder + "/good.trace --target 3.1e9");
    check(good.status == 0 && near(figure(good.output, "settle_us"), 0.02, 1e-6) &&
              near(figure(good.output, "peak_ppm"), 3225.8, 1e-4),
          "cli: stepfig reads a trace", good.output);

    std::ofstream(folder + "/garbled.trace") << "1e-8 3.0e9\n2e-8 3.1x9\n3e-8 3.1e9\n";
    Run garbled = runBinary("stepfig " + folder + "/garbled.trace --target 3.1e9");
    check(garbled.status != 0 && garbled.output.find(":2:") != std::string::npos, "cli: garbled trace line fails",
          garbled.output);

    std::ofstream(folder + "/backwards.trace") << "2e-8 3.0e9\n1e-8 3.1e9\n3e-8 3.1e9\n";
    check(runBinary("stepfig " + folder + "/backwards.trace --target 3.1e9").status != 0,
          "cli: time running backwards fails");
    check(runBinary("stepfig " + folder + "/missing.trace --target 3.1e9").status != 0, "cli: missing trace fails");
    check(runBinary("stepfig " + folder + "/good.trace").status != 0, "cli: missing target fails");
    check(runBinary("figures " + folder + "/missing.params").status != 0, "cli: missing parameter file fails");

    std::string plan = cases + "/plan_typ.params";
    Run step = runBinary("step " + plan + " --band 10 --n-from 30 --n-to 31 --vtune 0.3 --trace " + folder +
                         "/step.trace");
    double settle = figure(step.output, "settle_us");
    check(step.status == 0 && settle > 0.05 && settle < 3, "cli: step runs the wide-state step", step.output);
    Run again = runBinary("stepfig " + folder + "/step.trace --target 3.1e9");
    check(again.status == 0 && figure(again.output, "settle_us") == settle &&
              figure(again.output, "peak_ppm") == figure(step.output, "peak_ppm"),
          "cli: stepfig of the step trace gives the step's figures");
    check(runBinary("step " + plan + " --band 16 --n-from 30 --n-to 31 --vtune 0.3 --trace " + folder + "/x").status != 0,
          "cli: band out of range fails");

    Run rule = runBinary("rule " + plan);
    std::string steps;
    for (std::istringstream lines(rule.output); std::getline(lines, steps);) {
        if (steps.rfind("rule_steps_forced = ", 0) == 0) break;
    }
    int values = 0;
    for (char c : steps) values += c == ',';
    check(rule.status == 0 && values == 6 && rule.output.find("rule_steps = ") != std::string::npos,
          "cli: rule prints two schedules of seven times", rule.output);
    check(runBinary("rule " + folder + "/missing.params").status != 0, "cli: rule without its parameter file fails");
    check(runBinary("rule " + plan + " --hold 5").status != 0, "cli: rule with too short a hold fails");
    Run steady = runBinary("figures " + plan + " --steps 40,40,6,8");
    check(steady.status != 0, "cli: figures with four step times fails");
}

// drain-node sharing and enable time from a bench's per-period charges

void testShareFigures()
{
    double delay = 0.65e-9, step = 0.3, period = 10e-9;
    for (auto [below, above, tau] : {std::tuple{2e-12, 3e-12, 20e-9}, {3e-12, 2e-12, 30e-9}, {0.4e-12, 0.5e-12, 60e-9}}) {
        double first = std::exp(-(5e-9 + delay) / tau), second = std::exp(-(15e-9 + delay) / tau);
        double lag = 0.6 - 0.3 * std::exp(-20e-9 / tau);
        std::vector<double> charges = {below * step * first, below * step * second, -above * lag * first,
                                       -above * lag * second};
        ShareFigures figures = shareFigures(charges, delay, step, period);
        std::string name = "sharefit: below " + show(below) + ", above " + show(above);
        checkNear(name + ", below", figures.below, below, 1e-9);
        checkNear(name + ", above", figures.above, above, 1e-9);
        checkNear(name + ", tau", figures.tau, tau, 1e-9);
        checkNear(name + ", tau from the step up", figures.tauUp, tau, 1e-9);

        for (auto bad : {std::vector<double>{charges[1], charges[0], charges[2], charges[3]},
                         std::vector<double>{-charges[0], -charges[1], charges[2], charges[3]},
                         std::vector<double>{charges[0], charges[1], charges[3], charges[2]},
                         std::vector<double>{charges[0], charges[1], charges[2]}}) {
            bool threw = false;
            try {
                shareFigures(bad, delay, step, period);
            } catch (const MeasureError&) {
                threw = true;
            }
            check(threw, name + ": swapped, wrong-signed or missing charges fail");
        }
    }

    // the same charges on a rest charge, with and without taking it out, and under a floor
    {
        double below = 0.4e-12, above = 0.6e-12, tau = 20e-9, rest = -12e-15;
        double first = std::exp(-(5e-9 + delay) / tau), second = std::exp(-(15e-9 + delay) / tau);
        double lag = 0.6 - 0.3 * std::exp(-20e-9 / tau);
        std::vector<double> charges = {below * step * first + rest, below * step * second + rest,
                                       -above * lag * first + rest, -above * lag * second + rest};
        ShareFigures figures = shareFigures(charges, delay, step, period, rest, 2e-15);
        checkNear("sharefit: rest charge taken out, below", figures.below, below, 1e-9);
        checkNear("sharefit: rest charge taken out, above", figures.above, above, 1e-9);
        check(!figures.none, "sharefit: sharing above the floor is kept");
        ShareFigures kept = shareFigures(charges, delay, step, period);
        check(!near(kept.below, below, 0.05), "sharefit: the rest charge moves the figures when left in");
        ShareFigures small = shareFigures({1.5e-15 + rest, 1e-15 + rest, -1.8e-15 + rest, -1.2e-15 + rest}, delay, step,
                                          period, rest, 2e-15);
        check(small.none && small.below == 0 && small.above == 0, "sharefit: charges under the floor give none");
        bool threw = false;
        try {
            shareFigures({1e-15 + rest, 3e-15 + rest, -1.8e-15 + rest, -1.2e-15 + rest}, delay, step, period, rest, 2e-15);
        } catch (const MeasureError&) {
            threw = true;
        }
        check(threw, "sharefit: rising charges over the floor fail");

        // state 3 at slow with a Cz unit on tune, under trap, where ringing turned the decay round
        threw = false;
        try {
            shareFigures({69.8e-15, 70.8e-15, -179.8e-15, -179.3e-15}, delay, step, period, -25.1e-15, 2e-15);
        } catch (const MeasureError&) {
            threw = true;
        }
        check(threw, "sharefit: the charges of the ringing run fail");
    }

    checkNear("enablefit: first compare edge", enableTime({1.005e-12, 1.02e-12, 1e-12}, 10e-9), 5e-9, 1e-12);
    checkNear("enablefit: second compare edge", enableTime({1.02e-12, 0.995e-12, 1e-12}, 10e-9), 15e-9, 1e-12);
    checkNear("enablefit: negative charges", enableTime({-1.02e-12, -1.005e-12, -1e-12}, 10e-9), 15e-9, 1e-12);
    for (auto bad : {std::vector<double>{1.02e-12, 0.98e-12, 1e-12}, std::vector<double>{1e-12}, std::vector<double>{1e-12, 0}}) {
        bool threw = false;
        try {
            enableTime(bad, 10e-9);
        } catch (const MeasureError&) {
            threw = true;
        }
        check(threw, "enablefit: no charge within 1 %, too few or a zero last charge fails");
    }

    Run fit = runBinary("sharefit 4e-13 3e-13 -8e-13 -6e-13 --delay 0.65e-9 --step 0.3 --period 10e-9");
    check(fit.status == 0 && near(figure(fit.output, "dummy_tau"), 10e-9 / std::log(4.0 / 3.0), 1e-3),
          "cli: sharefit prints its figures", fit.output);
    Run none = runBinary("sharefit 1e-16 0 -1e-16 0 --delay 0.65e-9 --step 0.3 --period 10e-9 --rest 1e-15 --floor 2e-15");
    check(none.status == 0 && figure(none.output, "share_none") == 1 && figure(none.output, "share_below") == 0,
          "cli: sharefit under its floor prints none", none.output);
    check(runBinary("sharefit 4e-13 3e-13 -8e-13 --delay 0.65e-9 --step 0.3 --period 10e-9").status != 0,
          "cli: sharefit with three charges fails");
    check(runBinary("sharefit 4e-13 3x-13 -8e-13 -6e-13 --delay 0.65e-9 --step 0.3 --period 10e-9").status != 0,
          "cli: sharefit with a garbled charge fails");
    Run enable = runBinary("enablefit 6.37e-12 6.33e-12 6.32e-12 --period 10e-9");
    check(enable.status == 0 && near(figure(enable.output, "enable"), 5e-9, 1e-3), "cli: enablefit prints its figure",
          enable.output);
}

// free-node gain from the per-period charges

void testFreeGain()
{
    std::vector<double> offsets, charges;
    const double gains[7] = {0.1e-3, 0.18e-3, 0.37e-3, 0.7e-3, 1.2e-3, 1.6e-3, 2.0e-3};  // by state
    for (int k = 0; k < 7; ++k) {
        int state = 6 - k;
        double offset = 10e-12 * std::pow(2.0, k / 2.0);
        double rest = (state % 2 ? 1 : -1) * 5e-15 * (state + 1);
        offsets.push_back(offset);
        // a drift that carries on through the state's three periods
        charges.insert(charges.end(), {rest, rest + gains[state] * offset + 1e-15, rest - gains[state] * offset + 1e-15});
    }
    FreeGain figures = freeGain(charges, offsets);
    bool right = true, restRight = true;
    for (int state = 0; state < 7; ++state) {
        right = right && near(figures.gain[state], gains[state], 1e-9);
        restRight = restRight && near(figures.rest[state], (state % 2 ? 1 : -1) * 5e-15 * (state + 1), 1e-9);
    }
    check(right, "gainfit: each state's gain, states 6 down to 0 in the run's order");
    check(restRight, "gainfit: each state's charge at zero offset");

    auto fails = [&](const std::vector<double>& badCharges, const std::vector<double>& badOffsets) {
        try {
            freeGain(badCharges, badOffsets);
        } catch (const MeasureError&) {
            return true;
        }
        return false;
    };
    auto swapped = charges;
    std::swap(swapped[4], swapped[5]);
    check(fails(swapped, offsets), "gainfit: dn early giving more charge than up early fails");
    check(fails(std::vector<double>(charges.begin(), charges.end() - 1), offsets), "gainfit: a missing charge fails");
    check(fails(charges, std::vector<double>(offsets.begin(), offsets.end() - 1)), "gainfit: a missing offset fails");
    auto zero = offsets;
    zero[3] = 0;
    check(fails(charges, zero), "gainfit: a zero offset fails");

    std::ostringstream arguments;
    arguments << "gainfit";
    for (double charge : charges) arguments << ' ' << charge;
    arguments << " --offsets ";
    for (int k = 0; k < 7; ++k) arguments << (k ? "," : "") << offsets[k];
    Run run = runBinary(arguments.str());
    auto printed = [&](const std::string& name) {
        auto at = run.output.find(name + " ");
        return at == std::string::npos ? NAN : std::atof(run.output.c_str() + at + name.size() + 1);
    };
    check(run.status == 0 && near(printed("gain 6"), 2.0e-3, 1e-4) && near(printed("gain 0"), 0.1e-3, 1e-4),
          "cli: gainfit prints each state's gain", run.output);
    check(runBinary("gainfit 1e-15 2e-15 --offsets 1e-12").status != 0, "cli: gainfit with too few charges fails");
    std::string garbled = arguments.str();
    garbled.replace(garbled.find("e-15"), 4, "x-15");
    check(runBinary(garbled).status != 0, "cli: gainfit with a garbled charge fails");

    // the margin takes the free-node gain in place of the tables where the file gives it
    Params plan = loadParams(cases + "/plan_typ.params");
    MarginCase tables = worstMargin(marginCases(plan));
    Params third = plan;
    for (int state = 0; state < 7; ++state) {
        third.pumpGain[state] = (0.5 * (plan.upCurrent(state, 0.6) + plan.dnCurrent(state, 0.6))) / 3;
    }
    MarginCase lower = worstMargin(marginCases(third));
    LoopGain direct{third.pumpGain[tables.state], plan.frequencySlope(tables.band, tables.vtune),
                    double(tables.channel ? tables.channel : 30), plan.rz[tables.state], plan.cz, plan.cp, plan.fref,
                    plan.pfdDelay + plan.divDelay};
    double expected = phaseMargin(direct).degrees;
    bool found = false;
    for (const auto& item : marginCases(third)) {
        if (item.state == tables.state && item.band == tables.band && item.channel == tables.channel) {
            found = std::fabs(item.margin.degrees - expected) < 1e-9;
        }
    }
    check(found, "margin: a third of the gain from pump_gain gives the margin of a third of the current");
    check(lower.margin.degrees < tables.margin.degrees, "margin: less free-node gain, less margin",
          show(lower.margin.degrees) + " against " + show(tables.margin.degrees));

    std::string good = paramText(Table{});
    std::string withGain = good;
    for (int state = 0; state < 7; ++state) withGain += "pump_gain " + std::to_string(state) + " 1e-4\n";
    check(parseParams(withGain, "case").pumpGain[3] == 1e-4, "params: pump_gain read");
    int total = 0;
    for (char c : withGain) total += c == '\n';
    expectParamError("params: a missing pump_gain state", replaceLine(withGain, "pump_gain 4 ", ""), total - 1);
    expectParamError("params: a negative pump_gain", replaceLine(withGain, "pump_gain 2 ", "pump_gain 2 -1e-4"),
                     lineOf(withGain, "pump_gain 2 "));
}

// the logic closed around the loop

void testHopWithLogic()
{
    Params params = loadParams(cases + "/plan_typ.params");
    HopResult result = runHop(params, HopCase{6, 10, 0, nominalSchedule()}, true);
    check(result.settledBefore && result.settledAfter, "hop: locks before and after the hop");
    check(result.hopUs > 0.5 && result.hopUs < 6, "hop: plan numbers hop inside 6 us", show(result.hopUs));
    check(result.contract.pumpPinsOffFallingEdge == 0 && result.contract.channelOffRisingEdge == 0 &&
              result.contract.bwWhilePumping == 0 && result.contract.bwNotThermometer == 0,
          "hop: the logic keeps the timing contract");
    int lastState = result.records.empty() ? -1 : result.records.back().state;
    check(lastState == 0, "hop: ends in the nominal state");
}

// Hops from the saved lock repeat exactly, and match a run made from scratch.
void testHopFromSavedState()
{
    Params params = loadParams(cases + "/plan_typ.params");
    Schedule slow = nominalSchedule();
    for (int& steps : slow.steps) steps = steps * 115 / 100;
    HopRunner runner(params, 6, 10, 1);
    HopResult first = runner.run(slow, false);
    HopResult nominal = runner.run(nominalSchedule(), false);
    HopResult again = runner.run(slow, false);
    HopResult fresh = runHop(params, HopCase{6, 10, 1, slow}, false);
    check(first.hopUs == again.hopUs, "saved state: a repeated hop gives the same time",
          show(first.hopUs) + " then " + show(again.hopUs));
    check(first.hopUs == fresh.hopUs, "saved state: same as a hop from scratch",
          show(first.hopUs) + " against " + show(fresh.hopUs));
    check(first.hopUs > nominal.hopUs, "saved state: longer steps give a longer hop",
          show(first.hopUs) + " against " + show(nominal.hopUs));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_model DIPRA_MODEL CASES_FOLDER\n";
        return 2;
    }
    binary = argv[1];
    cases = argv[2];

    std::vector<std::pair<const char*, std::function<void()>>> tests = {
        {"params good", testParamsGood},     {"params bad", testParamsBad},
        {"step charge", testStepCharge},     {"margin gsm", testMarginGsm},
        {"margin sampled", testMarginSampled}, {"worst margin", testWorstMargin},
        {"worst hop", testWorstHop},         {"figure cases", testFigureCases},         {"plan margin", testPlanMargin},
        {"flat band", testFlatBandFails},
        {"divider timing", testDividerTiming}, {"divider count", testDividerCount},
        {"reset", testResetStopsDivider},    {"pump pulse", testPumpPulseIntoCp},
        {"filter step", testFilterStepResponse}, {"discharge", testChargeDischarge},
        {"clipped pulse", testClippedPulse}, {"reference miss", testReferenceMiss},
        {"refmiss on extra edges", testRefmissOnExtraEdges}, {"both on at a rail", testBothOnAtRail}, {"qnet", testQnet}, {"qnet grid", testQnetGrid}, {"pump share", testPumpShare}, {"pump enable", testPumpEnable},
        {"step figures", testStepFigures}, {"first crossing", testFirstCrossing}, {"free gain", testFreeGain}, {"share figures", testShareFigures},   {"command line", testCommandLine},
        {"hop with logic", testHopWithLogic}, {"hop from saved state", testHopFromSavedState},
    };
    for (auto& [name, test] : tests) {
        try {
            test();
        } catch (const std::exception& error) {
            check(false, name, std::string("threw: ") + error.what());
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
