#include "margin.hpp"

#include <cmath>
#include <stdexcept>
#include <vector>

namespace dipra {

namespace {

const double pi = std::acos(-1.0);
constexpr int aliasTerms = 1000;

double wrappedMargin(std::complex<double> value)
{
    double degrees = std::arg(value) * 180 / pi;
    return degrees <= 0 ? 180 + degrees : degrees - 180;
}

}  // namespace

namespace {

std::complex<double> withoutDelay(const LoopGain& gain, double omega)
{
    const std::complex<double> s(0, omega);
    double series = gain.cz * gain.cp / (gain.cz + gain.cp);
    auto filter = (1.0 + s * gain.rz * gain.cz) / (s * (gain.cz + gain.cp) * (1.0 + s * gain.rz * series));
    return gain.icp * gain.kvco * filter / (gain.n * s);
}

}  // namespace

std::complex<double> LoopGain::continuous(double omega) const
{
    return withoutDelay(*this, omega) * std::polar(1.0, -omega * delay);
}

// The delay factor of alias k is the base one turned k times by the rate's own
// factor, which saves an exponential per term.
std::complex<double> LoopGain::sampled(double omega) const
{
    double rate = 2 * pi * fref;
    std::complex<double> turn = std::polar(1.0, -rate * delay);
    std::complex<double> up = std::polar(1.0, -omega * delay), down = up;
    std::complex<double> sum = withoutDelay(*this, omega) * up;
    for (int k = 1; k <= aliasTerms; ++k) {
        up *= turn;
        down /= turn;
        sum += withoutDelay(*this, omega + k * rate) * up;
        sum += withoutDelay(*this, omega - k * rate) * down;
    }
    return sum;
}

Margin phaseMargin(const LoopGain& gain)
{
    double top = gain.fref > 0 ? 0.5 * 2 * pi * gain.fref : 1e12;
    double bottom = gain.fref > 0 ? top * 1e-7 : 1;
    const int points = 400;
    double previous = bottom;
    if (std::abs(gain(bottom)) <= 1) throw std::runtime_error("loop gain is below 1 at the lowest frequency swept");
    for (int i = 1; i <= points; ++i) {
        double omega = bottom * std::pow(top / bottom, double(i) / points);
        if (i == points && gain.fref > 0) omega = top * (1 - 1e-9);
        if (std::abs(gain(omega)) <= 1) {
            double low = previous, high = omega;
            for (int j = 0; j < 60; ++j) {
                double middle = std::sqrt(low * high);
                (std::abs(gain(middle)) > 1 ? low : high) = middle;
            }
            double crossing = std::sqrt(low * high);
            return Margin{crossing / (2 * pi), wrappedMargin(gain(crossing))};
        }
        previous = omega;
    }
    // still above 1 at half the reference rate, so no margin at all
    return Margin{top / (2 * pi), -180};
}

std::vector<MarginCase> marginCases(const Params& params)
{
    const double windowLow = 0.3, windowHigh = params.vdd - 0.3;
    std::vector<MarginCase> cases;
    for (int band = 0; band < bandCount; ++band) {
        // lock points inside the tune window, by bisection on the band's row
        std::vector<std::pair<int, double>> points;
        for (int channel : {30, 31}) {
            double target = channel * params.fref;
            double low = windowLow, high = windowHigh;
            double fLow = params.frequency(band, low) - target, fHigh = params.frequency(band, high) - target;
            if (fLow * fHigh > 0) continue;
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
            points.push_back({channel, 0.5 * (low + high)});
        }
        if (points.empty()) points.push_back({0, params.vdd / 2});

        for (const auto& [channel, vtune] : points) {
            double kvco = params.frequencySlope(band, vtune);
            if (!(kvco > 0)) {
                throw std::runtime_error("band " + std::to_string(band) + " has no positive Kvco at " +
                                         std::to_string(vtune) + " V, so its loop has no margin to give");
            }
            for (int state = 0; state < stateCount; ++state) {
                double icp = params.pumpGain[state] > 0
                                 ? params.pumpGain[state]
                                 : 0.5 * (params.upCurrent(state, params.vdd / 2) + params.dnCurrent(state, params.vdd / 2));
                LoopGain gain{icp, kvco, double(channel ? channel : 30), params.rz[state], params.cz, params.cp,
                              params.fref, params.pfdDelay + params.divDelay};
                cases.push_back(MarginCase{state, band, channel, vtune, phaseMargin(gain)});
            }
        }
    }
    return cases;
}

MarginCase worstMargin(const std::vector<MarginCase>& cases)
{
    if (cases.empty()) throw std::runtime_error("no margin cases");
    const MarginCase* worst = &cases.front();
    for (const auto& item : cases) {
        if (item.margin.degrees < worst->margin.degrees) worst = &item;
    }
    return *worst;
}

}  // namespace dipra
