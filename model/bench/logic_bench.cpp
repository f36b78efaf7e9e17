// Self-checking logic bench: the Verilated logic closed around the loop model.

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "harness.hpp"
#include "hop.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "verilated_logic.hpp"

using namespace dipra;

namespace {

std::string show(double value, int digits = 4)
{
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return text.str();
}

// loop, logic and SPI master in one place
class Rig {
public:
    Rig(const Params& params, Elaboration elaboration, int band = 0)
        : params_(params), logic_(makeVerilatedLogic(elaboration)), loop(params_, *logic_), spi(loop)
    {
        loop.initialise(params_.vdd / 2, band, false);
        loop.onPeriod = [this](const PeriodRecord& record) { records.push_back(record); };
        loop.onPins = [this](const LogicOutputs& pins) { pinLog.push_back({loop.time(), pins}); };
        reset();
    }

    void reset(double low = 20e-9)
    {
        double start = loop.time() + 5e-9;
        loop.at(start, [this] { loop.setResetN(false); });
        loop.at(start + low, [this] { loop.setResetN(true); });
        loop.run(start + low + 1e-9);
    }

    void runFor(double duration) { loop.run(loop.time() + duration); }
    void runUntil(double time) { loop.run(time); }

    // each returns once the frame and its gap have passed
    void write(int address, int data)
    {
        double end = spi.write(loop.time() + 1e-9, address, data);
        lastFrameEnd = end;
        loop.run(end + spi.gap);
    }

    void frame(unsigned word, int bits)
    {
        double end = spi.frame(loop.time() + 1e-9, word, bits);
        lastFrameEnd = end;
        loop.run(end + spi.gap);
    }

    int read(int address)
    {
        auto result = std::make_shared<int>(0);
        double end = spi.read(loop.time() + 1e-9, address, result);
        loop.run(end + spi.gap);
        return *result;
    }

    // true once the last 0.5 us of periods sit within the tolerance
    bool settled(double target, double tolerance = 1e-6) const
    {
        size_t span = size_t(0.5e-6 * params_.fref);
        if (records.size() < span) return false;
        for (size_t i = records.size() - span; i < records.size(); ++i) {
            if (std::fabs(records[i].f - target) > tolerance * target) return false;
        }
        return true;
    }

    // run in 1 us pieces until settled or the limit
    bool runUntilSettled(double target, double limit)
    {
        double end = loop.time() + limit;
        while (loop.time() < end) {
            runFor(1e-6);
            if (settled(target)) return true;
        }
        return false;
    }

    // end of the last period off the target by more than 1 ppm, from a time on
    double lastOff(double target, double from) const
    {
        double last = from;
        for (const auto& record : records) {
            if (record.t > from && std::fabs(record.f - target) > 1e-6 * target) last = record.t;
        }
        return last - from;
    }

    const Params& params_;
    std::unique_ptr<Logic> logic_;
    Loop loop;
    SpiMaster spi;
    std::vector<PeriodRecord> records;
    std::vector<std::pair<double, LogicOutputs>> pinLog;
    double lastFrameEnd = 0;
};

struct Case {
    std::string name;
    std::vector<std::string> misses;
    std::vector<std::string> notes;
    void note(const std::string& text) { notes.push_back(text); }
    void expect(bool condition, const std::string& what)
    {
        if (!condition) misses.push_back(what);
    }
};

struct Context {
    Params typ;
    Params unreachable;
    int band3000;
    int band3100;
};

double target(const Params& params, int channel)
{
    return (channel ? 31 : 30) * params.fref;
}

int statusOf(Rig& rig)
{
    return rig.read(reg::status);
}

// calibration from rst_n, with optional reference gaps, and its checks
void checkCalibration(Case& c, Rig& rig, const Context& context, double limit)
{
    double end = rig.loop.time() + limit;
    int status = 0;
    while (rig.loop.time() < end) {
        rig.runFor(50e-6);
        status = statusOf(rig);
        if (status & (status::calDone | status::calFail)) break;
    }
    c.note("calibration done at " + show(rig.loop.time() * 1e3) + " ms");
    c.expect(status & status::calDone, "cal_done set (status " + std::to_string(status) + ")");
    c.expect(!(status & status::calFail), "cal_fail clear");
    int band3000 = rig.read(reg::band3000);
    int band3100 = rig.read(reg::band3100);
    c.expect(band3000 == context.band3000,
             "3.00 GHz band " + std::to_string(band3000) + ", nearest is " + std::to_string(context.band3000));
    c.expect(band3100 == context.band3100,
             "3.10 GHz band " + std::to_string(band3100) + ", nearest is " + std::to_string(context.band3100));
    c.expect(rig.runUntilSettled(target(context.typ, 0), 20e-6), "locks on 3.00 GHz after calibration");
}

void caseCalibration(Case& c, const Context& context)
{
    Rig rig(context.typ, Elaboration::Default);
    checkCalibration(c, rig, context, 2e-3);
}

void caseHop(Case& c, const Context& context)
{
    Rig rig(context.typ, Elaboration::Preset, context.band3000);
    c.expect(rig.runUntilSettled(target(context.typ, 0), 20e-6), "locks on 3.00 GHz from the preset");
    rig.runFor(2e-6);
    size_t firstPin = rig.pinLog.size();

    for (int channel : {1, 0}) {
        rig.write(reg::channel, channel);
        double written = rig.lastFrameEnd;
        bool calibrating = false;
        for (int i = 0; i < 4; ++i) {
            calibrating = calibrating || (statusOf(rig) & status::calibrating);
            rig.runFor(0.5e-6);
        }
        c.expect(!calibrating, "no search during the hop");
        c.expect(rig.runUntilSettled(target(context.typ, channel), 20e-6),
                 std::string("settles on ") + (channel ? "3.10" : "3.00") + " GHz");
        double hop = rig.lastOff(target(context.typ, channel), written) * 1e6;
        c.note(std::string("hop to ") + (channel ? "3.10" : "3.00") + " GHz in " + show(hop) + " us");
        c.expect(hop < 6, "hop inside 6 us (" + show(hop) + " us)");
    }
    for (size_t i = firstPin; i < rig.pinLog.size(); ++i) {
        const LogicOutputs& pins = rig.pinLog[i].second;
        c.expect(!pins.hold, "hold stays open during hops");
        c.expect(pins.band == context.band3000 || pins.band == context.band3100,
                 "band takes only the stored codes (saw " + std::to_string(pins.band) + ")");
    }
    const ContractCounts& contract = rig.loop.contract();
    c.expect(contract.pumpPinsOffFallingEdge == 0, "bw, en_cp and hold move only on fb falling edges");
    c.expect(contract.channelOffRisingEdge == 0, "band and n31 move only on fb rising edges");
    c.expect(contract.bwWhilePumping == 0, "no bw move while the pump conducts");
    c.expect(contract.bwNotThermometer == 0, "bw is a thermometer code");
}

void caseCalibrationFails(Case& c, const Context& context)
{
    Rig rig(context.unreachable, Elaboration::Default);
    double end = rig.loop.time() + 2e-3;
    int status = 0;
    while (rig.loop.time() < end) {
        rig.runFor(50e-6);
        status = statusOf(rig);
        if (status & (status::calDone | status::calFail)) break;
    }
    c.expect(status & status::calFail, "cal_fail set (status " + std::to_string(status) + ")");
    c.expect(!(status & status::calDone), "cal_done clear");
    rig.runFor(5e-6);
    const LogicOutputs& pins = rig.loop.pins();
    c.expect(!pins.enCp, "pump off after a failed calibration");
    c.expect(pins.hold, "vtune held after a failed calibration");
    c.expect(std::fabs(rig.loop.vtune() - context.unreachable.vdd / 2) < 1e-6, "vtune at vmid");
}

void caseReferenceLoss(Case& c, const Context& context)
{
    Rig rig(context.typ, Elaboration::Preset, context.band3000);
    c.expect(rig.runUntilSettled(target(context.typ, 0), 20e-6), "locks on 3.00 GHz from the preset");
    double gapStart = std::ceil(rig.loop.time() * context.typ.fref + 2) / context.typ.fref + 1e-9;
    double gapEnd = gapStart + 5e-6;
    rig.loop.setReferenceGaps({{gapStart, gapEnd}});
    long fbBefore = rig.loop.fbRisingEdges();
    rig.runUntil(gapStart + 16 / context.typ.fref + 0.5e-6);
    double vtuneLost = rig.loop.vtune();
    int status = statusOf(rig);
    c.expect(status & status::refLost, "ref_lost set");
    c.expect(!rig.loop.pins().enCp, "pump off while the reference is lost");

    // the logic parks the pump when it sets ref_lost, 16 fb cycles after the
    // last reference toggle it saw, plus its synchroniser and the falling edge
    double parked = -1;
    for (const auto& [time, pins] : rig.pinLog) {
        if (time > gapStart && !pins.enCp) {
            parked = time;
            break;
        }
    }
    double cycles = (parked - gapStart) * context.typ.fref;
    c.note("en_cp fell " + show(cycles) + " fb cycles after the first missing reference edge");
    c.expect(parked > 0 && cycles >= 16 && cycles <= 16 + 4 + 6, "pump parked 16 to 26 fb cycles into the loss");
    c.expect(rig.loop.fbRisingEdges() > fbBefore, "fb keeps running");
    rig.runUntil(gapEnd - 0.2e-6);
    c.note("vtune moved " + show((rig.loop.vtune() - vtuneLost) * 1e3) + " mV while lost");
    c.expect(std::fabs(rig.loop.vtune() - vtuneLost) < 5e-3, "vtune holds while lost (moved " +
                                                                  show((rig.loop.vtune() - vtuneLost) * 1e3) + " mV)");
    size_t firstPin = rig.pinLog.size();
    rig.runUntil(gapEnd + 0.5e-6);
    bool wide = false, storedBand = true;
    for (size_t i = firstPin; i < rig.pinLog.size(); ++i) {
        wide = wide || rig.pinLog[i].second.bw == 0x3f;
        storedBand = storedBand && rig.pinLog[i].second.band == context.band3000;
    }
    c.expect(wide, "restarts in the wide state");
    c.expect(storedBand, "restarts with the stored band");
    c.expect(rig.runUntilSettled(target(context.typ, 0), 20e-6), "locks again on 3.00 GHz");
    c.expect(!(statusOf(rig) & status::refLost), "ref_lost clear after the return");
}

void caseShortDrop(Case& c, const Context& context)
{
    Rig rig(context.typ, Elaboration::Preset, context.band3000);
    c.expect(rig.runUntilSettled(target(context.typ, 0), 20e-6), "locks on 3.00 GHz from the preset");
    double gapStart = std::ceil(rig.loop.time() * context.typ.fref + 2) / context.typ.fref + 1e-9;
    rig.loop.setReferenceGaps({{gapStart, gapStart + 8 / context.typ.fref}});
    rig.runUntil(gapStart + 0.3e-6);
    int status = statusOf(rig);
    c.expect(!(status & status::refLost), "no ref_lost for an 8-cycle drop");
    c.expect(rig.runUntilSettled(target(context.typ, 0), 20e-6), "loop recovers to 1 ppm");
}

// when cal_done first reads back set, polled every 10 us
double calibrationTime(const Context& context, const std::vector<std::pair<double, double>>& gaps)
{
    Rig rig(context.typ, Elaboration::Default);
    rig.loop.setReferenceGaps(gaps);
    while (rig.loop.time() < 2.5e-3) {
        rig.runFor(10e-6);
        if (statusOf(rig) & status::calDone) return rig.loop.time();
    }
    return -1;
}

void caseDropDuringCalibration(Case& c, const Context& context)
{
    Rig rig(context.typ, Elaboration::Default);
    // about a third into the first channel's second trial
    double gapStart = rig.loop.time() + 60e-6;
    std::vector<std::pair<double, double>> gaps = {{gapStart, gapStart + 2e-6}};
    rig.loop.setReferenceGaps(gaps);
    checkCalibration(c, rig, context, 2.5e-3);

    // a repeated trial costs at least 4096 reference cycles more
    double plain = calibrationTime(context, {});
    double dropped = calibrationTime(context, gaps);
    c.note("calibration " + show(plain * 1e3) + " ms without the drop, " + show(dropped * 1e3) + " ms with it");
    c.expect(plain > 0 && dropped > plain + 4096 / context.typ.fref - 20e-6, "the trial with the drop is repeated");
}

void casePowerUpWithoutReference(Case& c, const Context& context)
{
    Rig rig(context.typ, Elaboration::Default);
    rig.loop.setReferenceGaps({{0, 30e-6}});
    rig.runUntil(29e-6);
    int status = statusOf(rig);
    c.expect(!(status & status::calDone), "no calibration finishes without a reference");
    c.expect(!rig.loop.pins().enCp, "pump off without a reference");
    checkCalibration(c, rig, context, 2.5e-3);
}

void caseResetMidHop(Case& c, const Context& context)
{
    Rig rig(context.typ, Elaboration::Preset, context.band3000);
    c.expect(rig.runUntilSettled(target(context.typ, 0), 20e-6), "locks on 3.00 GHz from the preset");
    rig.write(reg::channel, 1);
    rig.runFor(0.3e-6);
    long before = rig.loop.fbRisingEdges();
    double low = 0.4e-6;
    double start = rig.loop.time() + 5e-9;
    rig.loop.at(start, [&] { rig.loop.setResetN(false); });
    rig.runUntil(start + low - 1e-9);
    c.expect(!rig.loop.fb(), "fb low while rst_n is low");
    long during = rig.loop.fbRisingEdges();
    c.expect(during - before <= 1, "fb stops while rst_n is low (" + std::to_string(during - before) + " edges)");
    rig.loop.at(rig.loop.time() + 1e-9, [&] { rig.loop.setResetN(true); });
    rig.runFor(0.2e-6);
    c.expect(rig.loop.fbRisingEdges() > during + 10, "fb runs again after the release");
    c.expect(rig.runUntilSettled(target(context.typ, 0), 20e-6), "logic and divider restart on the preset channel");
    c.expect(rig.read(reg::channel) == 0, "channel register back at its preset");
}

void caseMalformedFrame(Case& c, const Context& context)
{
    Rig rig(context.typ, Elaboration::Preset, context.band3000);
    c.expect(rig.runUntilSettled(target(context.typ, 0), 20e-6), "locks on 3.00 GHz from the preset");
    size_t firstPin = rig.pinLog.size();
    rig.frame(0x8000u | (reg::channel << 8) | 1, 15);
    rig.frame((0x8000u | (reg::channel << 8) | 1) << 1, 17);
    rig.runFor(1e-6);
    c.expect(rig.read(reg::badFrames) == 2, "both bad frames counted");
    c.expect(rig.read(reg::channel) == 0, "channel unchanged");
    c.expect(rig.pinLog.size() == firstPin, "no pin moved");
    c.expect(rig.settled(target(context.typ, 0)), "loop stays locked");
}

void caseOneStep(Case& c, const Context& context)
{
    Rig rig(context.typ, Elaboration::Preset, context.band3000);
    c.expect(rig.runUntilSettled(target(context.typ, 0), 20e-6), "locks on 3.00 GHz from the preset");
    rig.write(reg::control, 1);
    size_t firstPin = rig.pinLog.size();
    rig.write(reg::channel, 1);
    double written = rig.lastFrameEnd;
    c.expect(rig.runUntilSettled(target(context.typ, 1), 20e-6), "settles on 3.10 GHz");
    std::vector<int> states = {0};
    for (size_t i = firstPin; i < rig.pinLog.size(); ++i) {
        int bw = rig.pinLog[i].second.bw;
        if (states.back() != bw) states.push_back(bw);
    }
    std::string seen;
    for (int bw : states) seen += " " + std::to_string(bw);
    c.expect(states == std::vector<int>{0, 0x3f, 0}, "bw goes wide, then straight to nominal (bw" + seen + ")");
    double hop = rig.lastOff(target(context.typ, 1), written) * 1e6;
    c.expect(hop < 6, "one-step hop inside 6 us (" + show(hop) + " us)");
}

void caseSearchRefmiss(Case& c, const Context& context)
{
    Rig rig(context.typ, Elaboration::Default);
    checkCalibration(c, rig, context, 2e-3);
    double searchEnd = rig.loop.time();
    long misses = rig.loop.refmissRises();
    c.note("refmiss rose " + std::to_string(misses) + " times during the search");
    c.expect(misses > 0, "refmiss rose during the search (" + std::to_string(misses) + " times)");
    // two channels of at most seven trials of 4096 reference cycles, with slack
    c.expect(searchEnd < 2 * 8 * 4096 / context.typ.fref + 100e-6,
             "search ends without endless repeats (" + show(searchEnd * 1e3) + " ms)");
}

void casePresetOverSpi(Case& c, const Context& context)
{
    // the same contents at elaboration and over SPI give the same hop
    Rig preset(context.typ, Elaboration::Preset, context.band3000);
    c.expect(preset.runUntilSettled(target(context.typ, 0), 20e-6), "preset: locks on 3.00 GHz");

    Rig written(context.typ, Elaboration::Default, context.band3000);
    for (int i = 0; i < 7; ++i) {
        written.write(reg::stepTime + 2 * i, nominalSteps[i] & 0xff);
        written.write(reg::stepTime + 2 * i + 1, (nominalSteps[i] >> 8) & 0xf);
    }
    written.write(reg::band3000, context.band3000);
    written.write(reg::band3100, context.band3100);
    written.write(reg::calibration, 1);
    written.write(reg::channel, 0);
    c.expect(written.runUntilSettled(target(context.typ, 0), 20e-6), "SPI: locks on 3.00 GHz");

    std::vector<std::vector<double>> hops;
    for (Rig* rig : {&preset, &written}) {
        double start = std::ceil(rig->loop.time() * context.typ.fref + 1) / context.typ.fref + 0.3e-9;
        rig->runUntil(start - 1e-9);
        rig->write(reg::channel, 1);
        double at = rig->lastFrameEnd;
        rig->runUntilSettled(target(context.typ, 1), 20e-6);
        rig->runFor(1e-6);
        std::vector<double> errors;
        for (const auto& record : rig->records) {
            if (record.t > at) errors.push_back((record.f - target(context.typ, 1)) / target(context.typ, 1) * 1e6);
        }
        hops.push_back(errors);
    }
    size_t count = std::min(hops[0].size(), hops[1].size());
    double worst = 0;
    for (size_t i = 0; i < count; ++i) worst = std::max(worst, std::fabs(hops[0][i] - hops[1][i]));
    c.expect(count > 300, "both hops recorded");
    c.expect(worst < 1, "per-period error of the two hops within 1 ppm (" + show(worst) + " ppm)");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: dipra_logic_bench CASES_FOLDER\n";
        return 2;
    }
    std::string folder = argv[1];
    Context context;
    try {
        context.typ = loadParams(folder + "/typ.params");
        context.unreachable = loadParams(folder + "/unreachable.params");
    } catch (const std::exception& error) {
        std::cerr << "logic bench: " << error.what() << '\n';
        return 1;
    }
    context.band3000 = nearestBand(context.typ, 0);
    context.band3100 = nearestBand(context.typ, 1);

    std::vector<std::pair<std::string, std::function<void(Case&, const Context&)>>> cases = {
        {"cold_start_calibration", caseCalibration},
        {"hop_up_and_back", caseHop},
        {"calibration_fails", caseCalibrationFails},
        {"reference_loss_and_return", caseReferenceLoss},
        {"short_reference_drop", caseShortDrop},
        {"drop_during_calibration", caseDropDuringCalibration},
        {"power_up_without_reference", casePowerUpWithoutReference},
        {"reset_mid_hop", caseResetMidHop},
        {"malformed_spi_frame", caseMalformedFrame},
        {"one_step_schedule", caseOneStep},
        {"search_trial_with_refmiss", caseSearchRefmiss},
        {"preset_over_spi", casePresetOverSpi},
    };

    int failures = 0;
    std::vector<std::string> missed;
    for (auto& [name, run] : cases) {
        Case c{name, {}, {}};
        try {
            run(c, context);
        } catch (const std::exception& error) {
            c.misses.push_back(std::string("threw: ") + error.what());
        }
        if (c.misses.empty()) {
            std::cout << "# case " << name << ": pass\n";
        } else {
            ++failures;
            missed.push_back(name);
            std::cout << "# case " << name << ": MISS\n";
            for (const auto& miss : c.misses) std::cout << "#   miss: " << miss << '\n';
        }
        for (const auto& note : c.notes) std::cout << "#   " << note << '\n';
        std::cout.flush();
    }
    std::cout << "# bands nearest at vdd/2: " << context.band3000 << " (3.00 GHz), " << context.band3100
              << " (3.10 GHz)\n";
    if (!missed.empty()) {
        std::cout << "# missed:";
        for (const auto& name : missed) std::cout << ' ' << name;
        std::cout << '\n';
    }
    std::cout << "failures = " << failures << "\ncases_run = " << cases.size() << '\n';
    return 0;
}
