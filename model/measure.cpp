#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace dipra {

StepFigures stepFigures(const std::vector<TracePoint>& trace, double target)
{
    if (trace.size() < 2) throw MeasureError("the trace has fewer than two periods");
    if (!(target > 0)) throw MeasureError("the target must be positive");

    double settle = lastExceedance(trace, target, 100e-6, 0);

    // peak error from the first period on the far side of the target
    size_t first = 0;
    while (first < trace.size() && trace[first].f == target) ++first;
    if (first == trace.size()) throw MeasureError("the trace never leaves the target");
    bool below = trace[first].f < target;
    size_t crossing = first;
    while (crossing < trace.size() && (trace[crossing].f < target) == below) ++crossing;
    if (crossing == trace.size()) throw MeasureError("the trace never crosses the target");
    double peak = 0;
    for (size_t i = crossing; i < trace.size(); ++i) {
        peak = std::max(peak, std::fabs(trace[i].f - target) / target * 1e6);
    }
    return StepFigures{settle * 1e6, peak};
}

double lastExceedance(const std::vector<TracePoint>& trace, double target, double tolerance, double start)
{
    if (trace.empty()) throw MeasureError("the trace is empty");
    if (std::fabs(trace.back().f - target) > tolerance * target) {
        throw MeasureError("the trace ends outside the tolerance");
    }
    double last = start;
    for (const auto& point : trace) {
        if (point.t > start && std::fabs(point.f - target) > tolerance * target) last = point.t;
    }
    return last - start;
}

std::vector<TracePoint> readTrace(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw MeasureError(path + ": cannot be read");
    std::vector<TracePoint> trace;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string first, second, extra;
        if (!(words >> first)) continue;
        auto fail = [&] { return MeasureError(path + ":" + std::to_string(number) + ": expected 't_s f_hz'"); };
        if (!(words >> second) || (words >> extra)) throw fail();
        char* end1 = nullptr;
        char* end2 = nullptr;
        double t = std::strtod(first.c_str(), &end1);
        double f = std::strtod(second.c_str(), &end2);
        if (*end1 || *end2 || !std::isfinite(t) || !std::isfinite(f)) throw fail();
        if (!trace.empty() && !(t > trace.back().t)) {
            throw MeasureError(path + ":" + std::to_string(number) + ": time does not rise");
        }
        trace.push_back({t, f});
    }
    if (trace.size() < 2) throw MeasureError(path + ": fewer than two trace lines");
    return trace;
}

ShareFigures shareFigures(const std::vector<double>& charges, double delay, double step, double period,
                          double rest, double floor)
{
    if (charges.size() != 4) throw MeasureError("sharing takes four charges");
    if (!(step > 0 && period > 0 && delay >= 0 && delay < period / 2)) throw MeasureError("sharing: bad step, period or delay");
    if (!(floor >= 0)) throw MeasureError("sharing: the floor must not be negative");
    double q1 = charges[0] - rest, q2 = charges[1] - rest, q3 = charges[2] - rest, q4 = charges[3] - rest;
    if (std::fabs(q1) < floor && std::fabs(q2) < floor && std::fabs(q3) < floor && std::fabs(q4) < floor) {
        ShareFigures none;
        none.none = true;
        return none;
    }
    if (!(q1 > q2 && q2 > 0 && q3 < q4 && q4 < 0)) {
        throw MeasureError("sharing: the charges after the steps do not decay towards zero with the right signs");
    }
    ShareFigures figures;
    figures.tau = period / std::log(q1 / q2);
    figures.tauUp = period / std::log(q3 / q4);
    double first = std::exp(-(period / 2 + delay) / figures.tau);
    figures.below = q1 / (step * first);
    double lag = 2 * step - step * std::exp(-2 * period / figures.tau);
    figures.above = -q3 / (lag * first);
    return figures;
}

double enableTime(const std::vector<double>& charges, double period)
{
    if (charges.size() < 2) throw MeasureError("enable time takes at least two charges");
    double last = charges.back();
    if (!(std::fabs(last) > 0)) throw MeasureError("enable time: the last charge is zero");
    for (size_t k = 0; k + 1 < charges.size(); ++k) {
        if (std::fabs(charges[k] - last) < 0.01 * std::fabs(last)) return (k + 0.5) * period;
    }
    throw MeasureError("enable time: no charge within 1 % of the last one");
}

FreeGain freeGain(const std::vector<double>& charges, const std::vector<double>& offsets)
{
    if (charges.size() != 21) throw MeasureError("the free-node gain takes 21 charges, three a state");
    if (offsets.size() != 7) throw MeasureError("the free-node gain takes seven offsets, states 6 down to 0");
    FreeGain result;
    for (int k = 0; k < 7; ++k) {
        int state = 6 - k;
        if (!(offsets[k] > 0)) throw MeasureError("the offsets must be positive");
        double early = charges[3 * k + 1], late = charges[3 * k + 2];
        double gain = (early - late) / (2 * offsets[k]);
        if (!(gain > 0)) {
            throw MeasureError("state " + std::to_string(state) + " gains no charge with up early against dn early");
        }
        result.gain[state] = gain;
        result.rest[state] = charges[3 * k];
    }
    return result;
}

double firstCrossingCycles(const std::vector<StateSample>& samples, int state, double period, int tail)
{
    if (!(period > 0)) throw MeasureError("the period must be positive");
    if (tail < 2) throw MeasureError("the final value needs at least two periods");
    size_t first = 0;
    while (first < samples.size() && samples[first].state != state) ++first;
    if (first == samples.size()) throw MeasureError("state " + std::to_string(state) + " is never entered");
    double entry = samples[first].stateStart;

    // whole periods of the state only
    std::vector<StateSample> whole;
    for (size_t i = first; i < samples.size() && samples[i].state == state; ++i) {
        if (i > first && !(samples[i].t > samples[i - 1].t)) throw MeasureError("the sample times do not rise");
        if (samples[i].t - period >= entry - 1e-6 * period) whole.push_back(samples[i]);
    }
    if (whole.size() < size_t(tail) + 2) {
        throw MeasureError("state " + std::to_string(state) + " lasts too few whole periods for its final value");
    }

    double final = 0, low = whole.back().vtune, high = low, largest = 0;
    for (size_t i = whole.size() - tail; i < whole.size(); ++i) {
        final += whole[i].vtune / tail;
        low = std::min(low, whole[i].vtune);
        high = std::max(high, whole[i].vtune);
    }
    for (auto& sample : whole) {
        sample.vtune -= final;
        largest = std::max(largest, std::fabs(sample.vtune));
    }
    if (high - low > 1e-3 * largest) {
        throw MeasureError("state " + std::to_string(state) + " has not settled by the end of its samples");
    }

    if (whole.front().vtune == 0) return (whole.front().t - 0.5 * period - entry) / period;
    bool below = whole.front().vtune < 0;
    // A crossing among the periods that set the final value is the estimate's own.
    for (size_t i = 1; i < whole.size() - tail; ++i) {
        const StateSample& a = whole[i - 1];
        const StateSample& b = whole[i];
        if (b.vtune != 0 && (b.vtune < 0) == below) continue;
        double centreA = a.t - 0.5 * period, centreB = b.t - 0.5 * period;
        double crossing = centreA + (centreB - centreA) * a.vtune / (a.vtune - b.vtune);
        return (crossing - entry) / period;
    }
    throw MeasureError("the deviation does not cross zero in state " + std::to_string(state));
}

}  // namespace dipra
