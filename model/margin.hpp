#pragma once

#include <complex>

#include "params.hpp"

namespace dipra {

// charge pump loop with Rz in series with Cz, and Cp, from vtune to ground
struct LoopGain {
    double icp;   // A
    double kvco;  // Hz/V
    double n;
    double rz, cz, cp;
    double fref = 0;   // 0 gives the continuous-time loop
    double delay = 0;  // s, pure delay of PFD and divider

    std::complex<double> continuous(double omega) const;
    std::complex<double> sampled(double omega) const;
    std::complex<double> operator()(double omega) const { return fref > 0 ? sampled(omega) : continuous(omega); }
};

struct Margin {
    double crossoverHz;
    double degrees;
};

// first unity crossing of the loop gain, below half the reference rate when sampled
Margin phaseMargin(const LoopGain& gain);

struct MarginCase {
    int state;
    int band;
    int channel;  // 30 or 31, or 0 where the band reaches neither channel (mid window, N = 30)
    double vtune;
    Margin margin;
};

// every state and band at its lock points; the least margin first
std::vector<MarginCase> marginCases(const Params& params);
MarginCase worstMargin(const std::vector<MarginCase>& cases);

}  // namespace dipra
