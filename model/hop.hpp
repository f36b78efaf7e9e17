#pragma once

#include <functional>
#include <ostream>
#include <string>
#include <vector>

#include "harness.hpp"
#include "measure.hpp"
#include "params.hpp"

namespace dipra {

// locked at band and vtune, wide state held, N changed at t = 0
std::vector<TracePoint> wideStep(const Params& params, int band, bool n31From, bool n31To, double vtune,
                                 double duration);

// the longest hop offered so far and the case that set it
struct Worst {
    double hopUs = -1;
    std::string what;
    void offer(double hop, const std::string& text)
    {
        if (hop > hopUs) {
            hopUs = hop;
            what = text;
        }
    }
};

Schedule nominalSchedule(const std::array<int, 7>& steps = nominalSteps);
Schedule oneStepSchedule(const std::array<int, 7>& steps = nominalSteps);
int nearestBand(const Params& params, int channel);

// Moves the rows of the two hop bands so that the old channel locks at one
// window edge and the new one at the other (upward: 0.3 V to vdd - 0.3 V).
void forceResidual(Params& params, int from, bool upward);

// One hop of the figures: direction, forced residual (0 none, +1 upward, -1
// downward) and the spread of each step time (-1, 0, +1 for -15 %, 0, +15 %).
struct FigureCase {
    int from = 0;
    int residual = 0;
    std::array<int, 7> spread{};
};

// every spread of t0..t6 both ways, then the four forced residuals at nominal times
std::vector<FigureCase> figureCases();

// The stepped schedule spreads each time. The one-step schedule has only its
// wide time, t0 + t1 of the stepped one, and takes the same spread of those two.
Schedule caseSchedule(const FigureCase& hop, const std::array<int, 7>& nominal, bool oneStep);

struct HopFigures {
    Worst stepped, steppedSpread, steppedForced;
    Worst oneStep, oneStepSpread, oneStepForced;
    int cases = 0;
};

// Both schedules over the one case list; run gives a hop's time in us.
using CaseRun = std::function<double(const FigureCase& hop, const Schedule& schedule)>;
HopFigures hopFigures(const std::array<int, 7>& nominal, const CaseRun& run);

std::string describeCase(const FigureCase& hop, const Schedule& schedule);

int printFigures(const Params& params, std::ostream& out, const std::array<int, 7>& nominal = nominalSteps);
// tune voltage at which the band's row meets the channel (30 or 31), 0 to vdd
double lockPoint(const Params& params, int band, int channel);

// Step times by the rule of the source paper: each state is left at the first
// zero crossing of vtune's deviation from its final value after the move into
// it. The states are found in turn, 6 down to 1, each hop holding the state
// under test for hold fb cycles. The wide time is split evenly into t0 and t1.
struct RuleCase {
    int from = 0;
    int residual = 0;
    std::array<double, 7> cycles{};  // by state, 1..6
    std::array<int, 7> steps{};      // t0..t6
};
RuleCase ruleSteps(const Params& params, int from, int residual, int hold = 1000);
int printRule(const Params& params, std::ostream& out, int hold = 1000);

int traceHop(const Params& params, const std::string& schedule, int to, const std::string& tracePath,
             const std::array<int, 7>& steps, std::ostream& out, int band3000 = -1, int band3100 = -1);

}  // namespace dipra
