#pragma once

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
struct ShareFigures {
    double below;  // capacitance with vtune below the dummy node
    double above;
    double tau;    // from the step down
    double tauUp;  // from the step up, a check
};
ShareFigures shareFigures(const std::vector<double>& charges, double delay, double step, double period);

// time from a bw move on fb's falling edge to the first of the following compare edges whose
// charge is within 1 % of the last one's
double enableTime(const std::vector<double>& charges, double period);

}  // namespace dipra
