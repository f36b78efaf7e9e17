#include "hop.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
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

std::vector<Schedule> scheduleSpread(const Schedule& nominal)
{
    std::vector<Schedule> schedules;
    const double factors[3] = {0.85, 1.0, 1.15};
    for (int index = 0; index < 2187; ++index) {
        Schedule schedule = nominal;
        int code = index;
        for (int i = 0; i < 7; ++i) {
            schedule.steps[i] = int(std::lround(nominal.steps[i] * factors[code % 3]));
            code /= 3;
        }
        schedules.push_back(schedule);
    }
    return schedules;
}

int printFigures(const Params& params, std::ostream& out)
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

    // stepped schedule, every spread of step times, both ways
    Worst stepped, oneStep;
    for (int from : {0, 1}) {
        HopRunner runner(params, band3000, band3100, from);
        for (const Schedule& schedule : scheduleSpread(nominalSchedule())) {
            HopResult result = runner.run(schedule, false);
            std::string what = std::string(direction(from)) + ", " + describe(schedule);
            check(result, what);
            stepped.offer(result.hopUs, what);
        }
        HopResult result = runner.run(oneStepSchedule(), false);
        std::string what = std::string(direction(from)) + ", one step, " + describe(oneStepSchedule());
        check(result, what);
        oneStep.offer(result.hopUs, what);
    }

    // worst residual forced both ways, old lock point at one window edge and
    // new one at the other
    Worst residual;
    for (int from : {0, 1}) {
        for (bool upward : {true, false}) {
            Params forced = params;
            forceResidual(forced, from, upward);
            HopResult result = runHop(forced, HopCase{band3000, band3100, from, nominalSchedule()}, false);
            std::ostringstream what;
            what << direction(from) << ", vtune residual forced " << (upward ? "0.3 V to vdd - 0.3 V" : "vdd - 0.3 V to 0.3 V")
                 << ", nominal " << describe(nominalSchedule());
            check(result, what.str());
            residual.offer(result.hopUs, what.str());
        }
    }

    MarginCase margin = worstMargin(marginCases(params));

    if (unsettled) {
        out << "# " << unsettled << " hop(s) did not settle inside their record window\n";
        return 1;
    }
    if (breaches) out << "# " << breaches << " hop(s) saw the logic break the timing contract (logic bench)\n";
    if (pumping) out << "# " << pumping << " hop(s) moved bw while the pump conducted\n";
    Worst overall = stepped;
    overall.offer(residual.hopUs, residual.what);
    char line[200];
    std::snprintf(line, sizeof line, "hop_us = %.3f\nhop_onestep_us = %.3f\npm_min_deg = %.2f\n", overall.hopUs,
                  oneStep.hopUs, margin.margin.degrees);
    out << line;
    out << "# bands " << band3000 << " (3.00 GHz) and " << band3100 << " (3.10 GHz), nearest at vdd/2\n";
    std::snprintf(line, sizeof line, "# corner %s, cp %.3f pF with a tune port of %.3f pF, cz %.2f pF\n",
                  params.corner.c_str(), params.cp * 1e12, params.ctune * 1e12, params.cz * 1e12);
    out << line;
    out << "# hop_us set by " << overall.what << "\n";
    std::snprintf(line, sizeof line, "# worst of 4374 spread hops %.3f us, of the forced residuals %.3f us\n",
                  stepped.hopUs, residual.hopUs);
    out << line;
    out << "# hop_onestep_us set by " << oneStep.what << "\n";
    std::snprintf(line, sizeof line, "# pm_min_deg set by state %d, band %d, %s, vtune %.3f V, crossover %.3f MHz\n",
                  margin.state, margin.band,
                  margin.channel ? (margin.channel == 31 ? "3.10 GHz lock point" : "3.00 GHz lock point")
                                 : "mid window (reaches neither channel)",
                  margin.vtune, margin.margin.crossoverHz / 1e6);
    out << line;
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
