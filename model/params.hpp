#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace dipra {

constexpr int stateCount = 7;
constexpr int bandCount = 16;
constexpr int wideState = 6;

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// step_q transitions that the sequencer makes
struct StepCharge {
    int from;
    int to;
    double charge;
};

struct Params {
    std::string corner;
    double vdd = 0;
    double fref = 0;
    double cz = 0;
    double cp = 0;
    double ctune = 0;
    std::array<double, stateCount> rz{};
    std::vector<double> pumpV;
    std::array<std::vector<double>, stateCount> pumpUp;
    std::array<std::vector<double>, stateCount> pumpDn;
    std::vector<double> qnetV;  // vtune grid of pump_qnet, vdd/2 alone when the file gives none
    std::array<std::vector<double>, stateCount> pumpQnet;
    std::array<double, stateCount> pumpEnable{};
    std::vector<StepCharge> stepCharges;
    std::vector<double> oscV;
    std::array<std::vector<double>, bandCount> oscF;
    double bandSettle = 0;
    double pfdDelay = 0;
    double pfdReset = 0;
    double divDelay = 0;

    // Charge sharing between the switched legs' drain nodes, which rest near the dummy node, and
    // vtune: capacitance of the state's legs with vtune below and above the dummy node, and the
    // time constant with which the dummy node follows vtune. All 0 when the file gives none.
    std::array<double, stateCount> shareBelow{};
    std::array<double, stateCount> shareAbove{};
    double dummyTau = 0;

    // charge per second of phase offset that each state delivers at a free tune node, all 0
    // when the file gives none
    std::array<double, stateCount> pumpGain{};

    // spacing of an evenly spaced grid, 0 otherwise
    double pumpStep = 0;
    double oscStep = 0;

    double upCurrent(int state, double vtune) const;
    double dnCurrent(int state, double vtune) const;
    double netCharge(int state, double vtune) const;
    // up less dn current of the tables, interpolated between the pump_qnet grid points
    double imbalanceAtGrid(int state, double vtune) const;
    double frequency(int band, double vtune) const;
    double frequencySlope(int band, double vtune) const;
    double stepCharge(int from, int to) const;
};

// the sequencer's transitions, in the order a parameter file lists them
const std::vector<std::pair<int, int>>& sequencerSteps();

Params parseParams(const std::string& text, const std::string& source);
Params loadParams(const std::string& path);

double interpolate(const std::vector<double>& grid, const std::vector<double>& values, double x, double step = 0);

}  // namespace dipra
