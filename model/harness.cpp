#include "harness.hpp"

#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace dipra {

double SpiMaster::frame(double start, unsigned word, int bits)
{
    Loop* loop = &loop_;
    double h = halfPeriod;
    loop->at(start, [loop] { loop->setSpi(false, false, false); });
    for (int i = 0; i < bits; ++i) {
        bool bit = (word >> (bits - 1 - i)) & 1;
        double edge = start + (2 * i + 1) * h;
        loop->at(edge - h / 2, [loop, bit] { loop->setSpi(false, false, bit); });
        loop->at(edge, [loop, bit] { loop->setSpi(true, false, bit); });
        loop->at(edge + h, [loop, bit] { loop->setSpi(false, false, bit); });
    }
    double end = start + (2 * bits + 1) * h;
    loop->at(end, [loop] { loop->setSpi(false, true, false); });
    return end;
}

double SpiMaster::read(double start, int address, std::shared_ptr<int> result)
{
    double end = frame(start, unsigned(address & 0x7f) << 8, 16);
    *result = 0;
    Loop* loop = &loop_;
    for (int i = 8; i < 16; ++i) {
        double edge = start + (2 * i + 1) * halfPeriod;
        loop->at(edge, [loop, result] { *result = (*result << 1) | (loop->pins().spiMiso ? 1 : 0); });
    }
    return end;
}

namespace {

double sumSteps(const Schedule& schedule)
{
    double sum = 0;
    for (int steps : schedule.steps) sum += steps;
    return sum;
}

bool within(const std::vector<PeriodRecord>& records, size_t first, size_t last, double target, double tolerance)
{
    if (first >= last) return false;
    for (size_t i = first; i < last; ++i) {
        if (std::fabs(records[i].f - target) > tolerance * target) return false;
    }
    return true;
}

}  // namespace

HopRunner::HopRunner(const Params& params, int band3000, int band3100, int from)
    : params_(params), band3000_(band3000), band3100_(band3100), from_(from),
      logic_(makeVerilatedLogic(Elaboration::Default))
{
    Loop loop(params_, *logic_);
    loop.initialise(params_.vdd / 2, from ? band3100 : band3000, from == 1);
    std::vector<PeriodRecord> records;
    loop.onPeriod = [&](const PeriodRecord& record) { records.push_back(record); };

    // reset pulse from the pin
    loop.at(5e-9, [&] { loop.setResetN(false); });
    loop.at(25e-9, [&] { loop.setResetN(true); });

    // codes over SPI while the search holds vtune, then the old channel
    SpiMaster spi(loop);
    spi.halfPeriod = 10e-9;
    spi.gap = 100e-9;
    double t = 200e-9;
    for (int i = 0; i < 7; ++i) {
        t = spi.next(spi.write(t, reg::stepTime + 2 * i, nominalSteps[i] & 0xff));
    }
    t = spi.next(spi.write(t, reg::band3000, band3000));
    t = spi.next(spi.write(t, reg::band3100, band3100));
    t = spi.next(spi.write(t, reg::calibration, 1));
    double lockStart = spi.write(t, reg::channel, from);

    double oldTarget = (from ? 31 : 30) * params_.fref;
    settledBefore_ = settleRun(loop, records, lockStart, oldTarget, lockScheduleLength());
    loop.onPeriod = nullptr;
    saved_ = std::make_unique<Loop>(loop);

    // The logic's state goes to a file, since a Verilated model can't be copied.
    const char* folder = std::getenv("TMPDIR");
    std::string pattern = std::string(folder && *folder ? folder : "/tmp") + "/dipra_logic_XXXXXX";
    std::vector<char> name(pattern.begin(), pattern.end());
    name.push_back('\0');
    int handle = mkstemp(name.data());
    if (handle < 0) throw std::runtime_error("cannot make a file for the logic's state in " + pattern);
    close(handle);
    savePath_ = name.data();
    logic_->save(savePath_);
}

HopRunner::~HopRunner()
{
    if (!savePath_.empty()) std::remove(savePath_.c_str());
}

double HopRunner::lockScheduleLength() const
{
    double sum = 0;
    for (int steps : nominalSteps) sum += steps;
    return sum / params_.fref;
}

// A window covers the whole schedule and 2 us more, and grows by 1 us at a
// time until its last 0.5 us sits within 0.1 ppm, so no late step or glitch
// is cut off.
bool HopRunner::settleRun(Loop& loop, std::vector<PeriodRecord>& records, double from, double target,
                          double scheduleLength) const
{
    size_t span = size_t(0.5e-6 * params_.fref);
    double end = from + scheduleLength + 2e-6;
    loop.run(end);
    while (!(records.size() > span && within(records, records.size() - span, records.size(), target, 0.1e-6))) {
        if (end > from + maximumWindow) return false;
        end += 1e-6;
        loop.run(end);
    }
    return true;
}

HopResult HopRunner::run(const Schedule& schedule, bool keepRecords) const
{
    auto logic = makeVerilatedLogic(Elaboration::Default);
    logic->restore(savePath_);
    Loop loop(*saved_);
    loop.bind(*logic);
    loop.clearContract();
    LogicOutputs restored = logic->outputs();
    const LogicOutputs& expected = loop.pins();
    if (restored.bw != expected.bw || restored.band != expected.band || restored.n31 != expected.n31 ||
        restored.enCp != expected.enCp || restored.hold != expected.hold) {
        throw std::runtime_error("the logic's restored state does not match the saved loop");
    }
    std::vector<PeriodRecord> records;
    loop.onPeriod = [&](const PeriodRecord& record) { records.push_back(record); };

    // the schedule over SPI, then the hop from the next reference edge on
    SpiMaster spi(loop);
    spi.halfPeriod = 10e-9;
    spi.gap = 100e-9;
    double t = loop.time() + 1e-9;
    for (int i = 0; i < 7; ++i) {
        if (schedule.steps[i] != nominalSteps[i]) {
            t = spi.next(spi.write(t, reg::stepTime + 2 * i, schedule.steps[i] & 0xff));
        }
        if (schedule.steps[i] >> 8) t = spi.next(spi.write(t, reg::stepTime + 2 * i + 1, (schedule.steps[i] >> 8) & 0xf));
    }
    if (schedule.oneStep) t = spi.next(spi.write(t, reg::control, 1));
    double writeStart = std::ceil(t * params_.fref) / params_.fref + 0.3e-9;
    double writeTime = spi.write(writeStart, reg::channel, 1 - from_);

    HopResult result;
    double newTarget = (from_ ? 30 : 31) * params_.fref;
    double scheduleLength = sumSteps(schedule) / params_.fref;
    loop.run(writeStart);
    size_t writeIndex = records.size();
    double oldTarget = (from_ ? 31 : 30) * params_.fref;
    result.settledBefore = settledBefore_ && (writeIndex == 0 || within(records, 0, writeIndex, oldTarget, 0.1e-6));
    result.settledAfter = settleRun(loop, records, writeTime, newTarget, scheduleLength);
    result.writeTime = writeTime;
    result.contract = loop.contract();

    double last = writeTime;
    for (size_t i = writeIndex; i < records.size(); ++i) {
        if (records[i].t > writeTime && std::fabs(records[i].f - newTarget) > 1e-6 * newTarget) last = records[i].t;
    }
    result.hopUs = (last - writeTime) * 1e6;
    if (keepRecords) result.records = std::move(records);
    return result;
}

HopResult runHop(const Params& params, const HopCase& hop, bool keepRecords)
{
    HopRunner runner(params, hop.band3000, hop.band3100, hop.from);
    return runner.run(hop.schedule, keepRecords);
}

}  // namespace dipra
