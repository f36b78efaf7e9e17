#pragma once

#include <array>
#include <memory>
#include <string>
#include <vector>

#include "logic.hpp"
#include "nominal_steps.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "verilated_logic.hpp"

namespace dipra {

// register addresses of rtl/dipra_regs.sv
namespace reg {
constexpr int channel = 0x00;
constexpr int control = 0x01;
constexpr int command = 0x02;
constexpr int status = 0x03;
constexpr int badFrames = 0x04;
constexpr int calibration = 0x05;
constexpr int band3000 = 0x06;
constexpr int band3100 = 0x07;
constexpr int bandManual = 0x08;
constexpr int bwManual = 0x09;
constexpr int lossWindow = 0x0c;
constexpr int stepTime = 0x10;  // t_i low byte at 0x10 + 2i, high nibble at 0x11 + 2i
}  // namespace reg

namespace status {
constexpr int locked = 1 << 0;
constexpr int lossOfLock = 1 << 1;
constexpr int refLost = 1 << 2;
constexpr int calDone = 1 << 3;
constexpr int calFail = 1 << 4;
constexpr int calibrating = 1 << 5;
}  // namespace status

// Mode-0 SPI master that schedules its pin changes on the loop.
class SpiMaster {
public:
    explicit SpiMaster(Loop& loop) : loop_(loop) {}

    double halfPeriod = 20e-9;
    double gap = 200e-9;  // lets the fb domain see each frame's toggle

    // Each returns the time at which the frame ends (cs_n rising).
    double frame(double start, unsigned word, int bits);
    double write(double start, int address, int data) { return frame(start, 0x8000u | (address << 8) | (data & 0xff), 16); }
    double read(double start, int address, std::shared_ptr<int> result);

    // write from the end of the previous frame plus the gap
    double next(double after) const { return after + gap; }

private:
    Loop& loop_;
};

struct Schedule {
    std::array<int, 7> steps;  // t0..t6 in fb cycles
    bool oneStep = false;
};

struct HopCase {
    int band3000;
    int band3100;
    int from;  // 0 for 3.00 GHz, 1 for 3.10 GHz
    Schedule schedule;
};

struct HopResult {
    double hopUs = 0;
    bool settledBefore = false;  // within 0.1 ppm of the old channel for 0.5 us before the write
    bool settledAfter = false;   // within 0.1 ppm of the new one over the window's last 0.5 us
    std::vector<PeriodRecord> records;
    double writeTime = 0;
    ContractCounts contract;
};

// longest record window after a write, s
constexpr double maximumWindow = 30e-6;

// nominal step times t0..t6 in fb cycles, the logic's reset values
// (doc/notes/hop-step-times.md), also the ones that the loop locks with before a hop
constexpr std::array<int, 7> nominalSteps = {DIPRA_NOMINAL_STEPS};

// Reset, calibration codes over SPI and lock on the old channel, once. Each
// run then starts from a copy of that state, writes its schedule over SPI and
// the channel, and records a window long enough for the whole schedule.
class HopRunner {
public:
    HopRunner(const Params& params, int band3000, int band3100, int from);
    ~HopRunner();
    HopRunner(const HopRunner&) = delete;
    HopRunner& operator=(const HopRunner&) = delete;

    HopResult run(const Schedule& schedule, bool keepRecords) const;

private:
    double lockScheduleLength() const;
    bool settleRun(Loop& loop, std::vector<PeriodRecord>& records, double from, double target,
                   double scheduleLength) const;

    const Params& params_;
    int band3000_, band3100_, from_;
    std::unique_ptr<Logic> logic_;
    std::unique_ptr<Loop> saved_;
    std::string savePath_;
    bool settledBefore_ = false;
};

HopResult runHop(const Params& params, const HopCase& hop, bool keepRecords);

}  // namespace dipra
