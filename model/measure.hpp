#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace dipra {

struct TracePoint {
    double t;
    double f;
};

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct StepFigures {
    double settleUs;
    double peakPpm;
};

// settle_us and peak_ppm of a per-period trace against the new target
StepFigures stepFigures(const std::vector<TracePoint>& trace, double target);

// end of the last period whose error exceeds the tolerance, from start; the
// trace must end inside the tolerance
double lastExceedance(const std::vector<TracePoint>& trace, double target, double tolerance, double start);

std::vector<TracePoint> readTrace(const std::string& path);

// Drain-node sharing from the charges of the two periods after a tune step of -step and the two
// after a step of +2 step two periods later, with vtune held: the dummy node follows vtune with
// tau, and the switches close delay after each compare edge, period / 2 after the step.
// The charge of a period at rest is taken from each first. When every charge is then under floor
// in size, no sharing remains: the figures are 0 and none is set.
struct ShareFigures {
    double below = 0;  // capacitance with vtune below the dummy node
    double above = 0;
    double tau = 0;    // from the step down
    double tauUp = 0;  // from the step up, a check
    bool none = false;
};
ShareFigures shareFigures(const std::vector<double>& charges, double delay, double step, double period,
                          double rest = 0, double floor = 0);

// time from a bw move on fb's falling edge to the first of the following compare edges whose
// charge is within 1 % of the last one's
double enableTime(const std::vector<double>& charges, double period);

// Each state's charge per second of phase offset at a free tune node, from three periods a
// state in the run's order (states 6 down to 0): zero offset, up early by the state's offset,
// dn early by it. rest is the charge of the period at zero offset. Both by state.
struct FreeGain {
    std::array<double, 7> gain{};
    std::array<double, 7> rest{};
};
FreeGain freeGain(const std::vector<double>& charges, const std::vector<double>& offsets);

// One reference period of a hop: its end, the mean tune voltage over it, the
// pump state and the time of the move into that state.
struct StateSample {
    double t;
    double vtune;
    int state;
    double stateStart;
};

// Cycles of the given period from the move into the state to the first zero
// crossing of vtune's deviation from its final value, read between the centres
// of the state's whole periods. The final value is the mean of the state's last
// tail whole periods, which must have settled to a thousandth of the largest
// deviation. The state must be entered, settle and cross before those periods.
double firstCrossingCycles(const std::vector<StateSample>& samples, int state, double period, int tail = 20);

}  // namespace dipra
