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

}  // namespace dipra
