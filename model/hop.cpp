#include "hop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <memory>
#include <tuple>
#include <sstream>

#include "harness.hpp"
#include "margin.hpp"

#include "logic.hpp"
#include "loop.hpp"

namespace dipra {

std::vector<TracePoint> wideStep(const Params& params, int band, bool n31From, bool n31To, double vtune,
                                 double duration)
{
    HeldLogic logic;
    logic.held = LogicOutputs{n31From, band, 0x3f, true, false, false};
    Loop loop(params, logic);
    loop.initialise(vtune, band, n31From);
    std::vector<TracePoint> trace;
    loop.onPeriod = [&](const PeriodRecord& record) { trace.push_back({record.t, record.f}); };
    logic.held.n31 = n31To;
    loop.evaluate();
    loop.run(duration + 1e-12);
    return trace;
}

int nearestBand(const Params& params, int channel)
{
    double target = (channel ? 31 : 30) * params.fref;
    int best = 0;
    for (int band = 1; band < bandCount; ++band) {
        if (std::fabs(params.frequency(band, params.vdd / 2) - target) <
            std::fabs(params.frequency(best, params.vdd / 2) - target)) {
            best = band;
        }
    }
    return best;
}

Schedule nominalSchedule(const std::array<int, 7>& steps)
{
    return Schedule{steps, false};
}

// The one-step schedule leaves the wide state when the stepped one starts
// stepping (t0 + t1), so the two differ only in what follows.
Schedule oneStepSchedule(const std::array<int, 7>& steps)
{
    Schedule schedule{steps, true};
    schedule.steps[0] = steps[0] + steps[1];
    return schedule;
}

namespace {

std::string describe(const Schedule& schedule)
{
    std::ostringstream text;
    if (schedule.oneStep) {
        text << "wide for " << schedule.steps[0] << " fb cycles (t0), then nominal";
        return text.str();
    }
    text << "step times (t0..t6)";
    for (int steps : schedule.steps) text << ' ' << steps;
    text << " fb cycles";
    return text.str();
}

const char* direction(int from)
{
    return from ? "3.10 to 3.00 GHz" : "3.00 to 3.10 GHz";
}

// Moves one band's row so that it meets its channel at the given vtune.
void placeLockPoint(Params& params, int band, int channel, double vtune)
{
    double shift = (channel ? 31 : 30) * params.fref - params.frequency(band, vtune);
    for (double& f : params.oscF[band]) f += shift;
}

}  // namespace

void forceResidual(Params& params, int from, bool upward)
{
    double low = 0.3, high = params.vdd - 0.3;
    int oldBand = nearestBand(params, from), newBand = nearestBand(params, 1 - from);
    placeLockPoint(params, oldBand, from, upward ? low : high);
    placeLockPoint(params, newBand, 1 - from, upward ? high : low);
}

std::vector<FigureCase> figureCases()
{
    std::vector<FigureCase> cases;
    for (int from : {0, 1}) {
        for (int index = 0; index < 2187; ++index) {
            FigureCase hop;
            hop.from = from;
            int code = index;
            for (int i = 0; i < 7; ++i) {
                hop.spread[i] = code % 3 - 1;
                code /= 3;
            }
            cases.push_back(hop);
        }
    }
    for (int from : {0, 1}) {
        for (int residual : {+1, -1}) {
            FigureCase hop;
            hop.from = from;
            hop.residual = residual;
            cases.push_back(hop);
        }
    }
    return cases;
}

Schedule caseSchedule(const FigureCase& hop, const std::array<int, 7>& nominal, bool oneStep)
{
    const double factors[3] = {0.85, 1.0, 1.15};
    Schedule schedule = nominalSchedule(nominal);
    for (int i = 0; i < 7; ++i) schedule.steps[i] = int(std::lround(nominal[i] * factors[hop.spread[i] + 1]));
    if (!oneStep) return schedule;
    Schedule single = oneStepSchedule(nominal);
    single.steps[0] = schedule.steps[0] + schedule.steps[1];
    return single;
}

std::string describeCase(const FigureCase& hop, const Schedule& schedule)
{
    std::string what = direction(hop.from);
    if (hop.residual) {
        what += std::string(", vtune residual forced ") +
                (hop.residual > 0 ? "0.3 V to vdd - 0.3 V" : "vdd - 0.3 V to 0.3 V");
    }
    return what + (schedule.oneStep ? ", one step, " : ", ") + describe(schedule);
}

HopFigures hopFigures(const std::array<int, 7>& nominal, const CaseRun& run)
{
    HopFigures figures;
    for (const FigureCase& hop : figureCases()) {
        ++figures.cases;
        for (bool oneStep : {false, true}) {
            Schedule schedule = caseSchedule(hop, nominal, oneStep);
            double hopUs = run(hop, schedule);
            std::string what = describeCase(hop, schedule);
            Worst& part = oneStep ? (hop.residual ? figures.oneStepForced : figures.oneStepSpread)
                                  : (hop.residual ? figures.steppedForced : figures.steppedSpread);
            part.offer(hopUs, what);
            (oneStep ? figures.oneStep : figures.stepped).offer(hopUs, what);
        }
    }
    return figures;
}

int printFigures(const Params& params, std::ostream& out, const std::array<int, 7>& nominal)
{
    int band3000 = nearestBand(params, 0), band3100 = nearestBand(params, 1);
    int unsettled = 0;
    int breaches = 0, pumping = 0;
    auto check = [&](const HopResult& result, const std::string& what) {
        const ContractCounts& contract = result.contract;
        if (contract.pumpPinsOffFallingEdge || contract.channelOffRisingEdge || contract.bwNotThermometer) {
            if (breaches++ == 0) out << "# the logic broke the timing contract in " << what << "\n";
        }
        if (contract.bwWhilePumping && pumping++ == 0) {
            out << "# bw moved while the pump conducted (a phase error past the falling edge) in " << what << "\n";
        }
        if (!result.settledBefore || !result.settledAfter) {
            ++unsettled;
            out << "# not settled " << (result.settledBefore ? "at the end of the window" : "before the write")
                << ": " << what << "\n";
        }
    };

    // One locked start a direction and forced residual, kept for every hop
    // from it. The one-step schedule repeats schedules across the spread of
    // t2..t6, so each distinct hop runs once.
    std::map<std::pair<int, int>, Params> forced;
    std::map<std::pair<int, int>, std::unique_ptr<HopRunner>> runners;
    std::map<std::tuple<int, int, bool, std::array<int, 7>>, double> done;
    auto run = [&](const FigureCase& hop, const Schedule& schedule) {
        auto key = std::make_tuple(hop.from, hop.residual, schedule.oneStep, schedule.steps);
        auto found = done.find(key);
        if (found != done.end()) return found->second;
        auto start = std::make_pair(hop.from, hop.residual);
        auto& runner = runners[start];
        if (!runner) {
            Params& used = forced.emplace(start, params).first->second;
            if (hop.residual) forceResidual(used, hop.from, hop.residual > 0);
            runner = std::make_unique<HopRunner>(used, band3000, band3100, hop.from);
        }
        HopResult result = runner->run(schedule, false);
        check(result, describeCase(hop, schedule));
        done.emplace(key, result.hopUs);
        return result.hopUs;
    };
    HopFigures figures = hopFigures(nominal, run);

    MarginCase margin = worstMargin(marginCases(params));

    if (unsettled) {
        out << "# " << unsettled << " hop(s) did not settle inside their record window\n";
        return 1;
    }
    if (breaches) out << "# " << breaches << " hop(s) saw the logic break the timing contract (logic bench)\n";
    if (pumping) out << "# " << pumping << " hop(s) moved bw while the pump conducted\n";
    char line[200];
    std::snprintf(line, sizeof line, "hop_us = %.3f\nhop_onestep_us = %.3f\npm_min_deg = %.2f\n",
                  figures.stepped.hopUs, figures.oneStep.hopUs, margin.margin.degrees);
    out << line;
    out << "# bands " << band3000 << " (3.00 GHz) and " << band3100 << " (3.10 GHz), nearest at vdd/2\n";
    std::snprintf(line, sizeof line, "# corner %s, cp %.3f pF with a tune port of %.3f pF, cz %.2f pF\n",
                  params.corner.c_str(), params.cp * 1e12, params.ctune * 1e12, params.cz * 1e12);
    out << line;
    out << "# nominal step times (t0..t6)";
    for (int steps : nominal) out << ' ' << steps;
    out << " fb cycles, " << figures.cases << " cases for each schedule, " << done.size() << " distinct hops\n";
    out << "# hop_us set by " << figures.stepped.what << "\n";
    std::snprintf(line, sizeof line, "# stepped: worst spread hop %.3f us, worst forced residual %.3f us\n",
                  figures.steppedSpread.hopUs, figures.steppedForced.hopUs);
    out << line;
    out << "# hop_onestep_us set by " << figures.oneStep.what << "\n";
    std::snprintf(line, sizeof line, "# one step: worst spread hop %.3f us, worst forced residual %.3f us\n",
                  figures.oneStepSpread.hopUs, figures.oneStepForced.hopUs);
    out << line;
    std::snprintf(line, sizeof line, "# pm_min_deg set by state %d, band %d, %s, vtune %.3f V, crossover %.3f MHz\n",
                  margin.state, margin.band,
                  margin.channel ? (margin.channel == 31 ? "3.10 GHz lock point" : "3.00 GHz lock point")
                                 : "mid window (reaches neither channel)",
                  margin.vtune, margin.margin.crossoverHz / 1e6);
    out << line;
    return 0;
}

double lockPoint(const Params& params, int band, int channel)
{
    double target = channel * params.fref;
    double low = 0, high = params.vdd;
    double fLow = params.frequency(band, low) - target, fHigh = params.frequency(band, high) - target;
    if (fLow * fHigh > 0) {
        throw std::runtime_error("band " + std::to_string(band) + " does not reach " + std::to_string(channel) +
                                 " times fref between 0 and vdd");
    }
    for (int i = 0; i < 60; ++i) {
        double middle = 0.5 * (low + high);
        double fMiddle = params.frequency(band, middle) - target;
        if ((fMiddle > 0) == (fHigh > 0)) {
            high = middle;
            fHigh = fMiddle;
        } else {
            low = middle;
        }
    }
    return 0.5 * (low + high);
}

RuleCase ruleSteps(const Params& params, int from, int residual, int hold)
{
    int band3000 = nearestBand(params, 0), band3100 = nearestBand(params, 1);
    Params used = params;
    if (residual) forceResidual(used, from, residual > 0);
    HopRunner runner(used, band3000, band3100, from);

    RuleCase rule;
    rule.from = from;
    rule.residual = residual;
    std::array<int, 7> steps;
    steps.fill(1);
    for (int state = wideState; state >= 1; --state) {
        int index = state == wideState ? 0 : 7 - state;
        steps[index] = hold;
        if (state == wideState) steps[1] = 1;
        HopResult result = runner.run(Schedule{steps, false}, true);
        std::vector<StateSample> samples;
        for (const auto& record : result.records) {
            if (record.t > result.writeTime) samples.push_back({record.t, record.vtuneMean, record.state, record.stateStart});
        }
        double cycles = firstCrossingCycles(samples, state, 1 / params.fref);
        rule.cycles[state] = cycles;
        int whole = std::max(1, int(std::lround(cycles)));
        if (state == wideState) {
            whole = std::max(2, whole);
            steps[0] = whole - whole / 2;
            steps[1] = whole / 2;
        } else {
            steps[index] = whole;
        }
    }
    rule.steps = steps;
    return rule;
}

int printRule(const Params& params, std::ostream& out, int hold)
{
    std::array<int, 7> ordinary{}, all{};
    char line[200];
    for (int residual : {0, +1, -1}) {
        for (int from : {0, 1}) {
            RuleCase rule = ruleSteps(params, from, residual, hold);
            std::string what = direction(from);
            if (residual) what += residual > 0 ? ", residual forced upward" : ", residual forced downward";
            std::snprintf(line, sizeof line, "# %s: crossings %.1f %.1f %.1f %.1f %.1f %.1f fb cycles in states 6..1\n",
                          what.c_str(), rule.cycles[6], rule.cycles[5], rule.cycles[4], rule.cycles[3], rule.cycles[2],
                          rule.cycles[1]);
            out << line << "# " << what << ": steps";
            for (int i = 0; i < 7; ++i) {
                out << (i ? "," : " ") << rule.steps[i];
                all[i] = std::max(all[i], rule.steps[i]);
                if (!residual) ordinary[i] = std::max(ordinary[i], rule.steps[i]);
            }
            out << "\n";
        }
    }
    auto list = [](const std::array<int, 7>& steps) {
        std::string text;
        for (int i = 0; i < 7; ++i) text += (i ? "," : "") + std::to_string(steps[i]);
        return text;
    };
    out << "rule_steps = " << list(ordinary) << "\n";
    out << "rule_steps_forced = " << list(all) << "\n";
    return 0;
}

int traceHop(const Params& params, const std::string& schedule, int to, const std::string& tracePath,
             const std::array<int, 7>& steps, std::ostream& out, int band3000, int band3100)
{
    if (schedule != "stepped" && schedule != "onestep") throw std::runtime_error("schedule must be stepped or onestep");
    if (to != 30 && to != 31) throw std::runtime_error("--to must be 30 or 31");
    int from = to == 31 ? 0 : 1;
    if (band3000 < 0) band3000 = nearestBand(params, 0);
    if (band3100 < 0) band3100 = nearestBand(params, 1);
    HopCase hop{band3000, band3100, from,
                schedule == "stepped" ? nominalSchedule(steps) : oneStepSchedule(steps)};
    HopResult result = runHop(params, hop, true);
    if (!tracePath.empty()) {
        std::ofstream file(tracePath);
        if (!file) throw std::runtime_error(tracePath + ": cannot be written");
        file << "# t_us error_ppm vtune_v state band, t from the channel write\n";
        double target = to * params.fref;
        char line[160];
        for (const auto& record : result.records) {
            std::snprintf(line, sizeof line, "%.4f %.4f %.5f %d %d\n", (record.t - result.writeTime) * 1e6,
                          (record.f - target) / target * 1e6, record.vtune, record.state, record.band);
            file << line;
        }
        if (!file) throw std::runtime_error(tracePath + ": write failed");
    }
    char line[120];
    std::snprintf(line, sizeof line, "hop_us = %.3f\n", result.hopUs);
    out << line;
    if (!result.settledBefore || !result.settledAfter) {
        out << "# not settled inside the record window\n";
        return 1;
    }
    return 0;
}

}  // namespace dipra
