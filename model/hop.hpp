#pragma once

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
std::vector<Schedule> scheduleSpread(const Schedule& nominal);
int nearestBand(const Params& params, int channel);

// Moves the rows of the two hop bands so that the old channel locks at one
// window edge and the new one at the other (upward: 0.3 V to vdd - 0.3 V).
void forceResidual(Params& params, int from, bool upward);

int printFigures(const Params& params, std::ostream& out);
int traceHop(const Params& params, const std::string& schedule, int to, const std::string& tracePath,
             const std::array<int, 7>& steps, std::ostream& out, int band3000 = -1, int band3100 = -1);

}  // namespace dipra
