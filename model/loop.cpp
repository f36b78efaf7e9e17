#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace dipra {

namespace {

// Divider counts in oscillator cycles. The swallowed cycle falls between the
// compare edge (fb rising) and the reload (fb falling).
constexpr int compareToReload = 16;
constexpr int reloadToCompare = 14;

int popcount(int bits)
{
    int count = 0;
    for (; bits; bits &= bits - 1) ++count;
    return count;
}

}  // namespace

Loop::Loop(const Params& params, Logic& logic) : p_(&params), logic_(&logic)
{
    periodLength_ = 1 / p_->fref;
}

void Loop::push(double time, Kind kind, int data)
{
    queue_.push(Event{time, order_++, kind, data});
}

void Loop::at(double time, std::function<void()> action)
{
    actions_.push_back(std::move(action));
    push(time, Kind::Action, static_cast<int>(actions_.size() - 1));
}

void Loop::initialise(double vtune, int band, bool n31)
{
    time_ = 0;
    v_ = vz_ = vd_ = vtune;
    band_ = bandLatch_ = band;
    bandOffset_ = 0;
    swallow_ = n31 ? 1 : 0;

    // just after a compare edge that met its reference edge
    phase_ = p_->frequency(band, vtune) * p_->divDelay;
    periodStartPhase_ = phase_;
    nextTarget_ = compareToReload + swallow_;
    nextIsCompare_ = false;
    fbLevel_ = true;
    inputs_.fb = true;
    inputs_.refClk = true;

    push(periodLength_ / 2, Kind::RefFall);
    push(periodLength_, Kind::RefRise);
    push(periodLength_, Kind::Period);

    logic_->apply(inputs_);
    pins_ = logic_->outputs();
    state_ = popcount(pins_.bw & 0x3f);
    if (pins_.hold) v_ = vz_ = vd_ = p_->vdd / 2;
}

void Loop::evaluate()
{
    evaluateLogic(Cause::Exempt);
}

void Loop::setResetN(bool level)
{
    inputs_.rstN = level;
    if (!level) {
        // the counter clears at once, so fb drops and the latches read zero
        dividerRunning_ = false;
        ++dividerEpoch_;
        fbLevel_ = false;
        inputs_.fb = false;
        swallow_ = 0;
        bandLatch_ = 0;
        changeBand(0);
        evaluateLogic(Cause::Exempt);
        return;
    }
    evaluateLogic(Cause::Exempt);
    dividerRunning_ = true;
    nextTarget_ = phase_ + reloadToCompare;
    nextIsCompare_ = true;
}

void Loop::setSpi(bool sclk, bool csN, bool mosi)
{
    inputs_.spiSclk = sclk;
    inputs_.spiCsN = csN;
    inputs_.spiMosi = mosi;
    evaluateLogic(Cause::Other);
}

bool Loop::referenceOn(double t) const
{
    for (const auto& gap : referenceGaps_) {
        if (t >= gap.first && t < gap.second) return false;
    }
    return true;
}

double Loop::oscillatorFrequency() const
{
    double offset = bandOffset_ != 0 ? bandOffset_ * std::exp(-(time_ - bandOffsetTime_) / p_->bandSettle) : 0;
    return p_->frequency(band_, v_) + offset;
}

bool Loop::pumpConducting() const
{
    return pins_.enCp && !pins_.hold && !missOut_ && (upOut_ || dnOut_);
}

double Loop::pumpCurrent(double t, double v) const
{
    if (!pumpConducting()) return 0;
    double scale = 1;
    if (rampTau_ > 0) scale = 1 - (1 - rampFrom_) * std::exp(-(t - rampTime_) / rampTau_);

    // With both on, pump_qnet carries the net charge measured at its grid points, so only
    // the tables' imbalance beyond that flows here. It matters near a rail,
    // where one side has dropped out and the other still drives vtune.
    if (upOut_ && dnOut_) {
        double imbalance = p_->upCurrent(state_, v) - p_->dnCurrent(state_, v);
        return (imbalance - p_->imbalanceAtGrid(state_, v)) * scale;
    }
    return upOut_ ? p_->upCurrent(state_, v) * scale : -p_->dnCurrent(state_, v) * scale;
}

Loop::Derivative Loop::slope(double t, double v, double vz) const
{
    Derivative d{0, 0, 0};
    if (!pins_.hold) {
        double iz = (v - vz) / p_->rz[state_];
        d.v = (pumpCurrent(t, v) - iz) / p_->cp;
        d.vz = iz / p_->cz;
    }
    double offset = bandOffset_ != 0 ? bandOffset_ * std::exp(-(t - bandOffsetTime_) / p_->bandSettle) : 0;
    d.phase = p_->frequency(band_, v) + offset;
    return d;
}

// RK4 up to target, or false when a divider crossing needs an event before it
bool Loop::advance(double target)
{
    while (time_ < target) {
        // Drop transients that have died out, which also keeps exp() off its slow underflow path.
        if (bandOffset_ != 0 && time_ - bandOffsetTime_ > 40 * p_->bandSettle) bandOffset_ = 0;
        if (rampTau_ > 0 && time_ - rampTime_ > 40 * rampTau_) rampTau_ = 0;

        // RK4 stays accurate with steps well inside the filter's fastest time constant
        double fastest = p_->rz[state_] * p_->cz * p_->cp / (p_->cz + p_->cp);
        // both on: fine steps only where the rail imbalance moves vtune by a millivolt a coarse step
        bool bothOn = upOut_ && dnOut_;
        bool driving = pumpConducting() && (!bothOn || std::fabs(pumpCurrent(time_, v_)) * stepOff > p_->cp * 1e-3);
        double limit = driving ? stepOn : pins_.hold && bandOffset_ == 0 ? stepHold : std::min(stepOff, 0.5 * fastest);
        double h = std::min(limit, target - time_);
        bool last = h >= target - time_;
        double t0 = time_, v0 = v_, vz0 = vz_, p0 = phase_, vd0 = vd_;

        Derivative k1 = slope(t0, v0, vz0);
        Derivative k2 = slope(t0 + h / 2, v0 + h / 2 * k1.v, vz0 + h / 2 * k1.vz);
        Derivative k3 = slope(t0 + h / 2, v0 + h / 2 * k2.v, vz0 + h / 2 * k2.vz);
        Derivative k4 = slope(t0 + h, v0 + h * k3.v, vz0 + h * k3.vz);
        v_ = v0 + h / 6 * (k1.v + 2 * k2.v + 2 * k3.v + k4.v);
        vz_ = vz0 + h / 6 * (k1.vz + 2 * k2.vz + 2 * k3.vz + k4.vz);
        phase_ = p0 + h / 6 * (k1.phase + 2 * k2.phase + 2 * k3.phase + k4.phase);
        v_ = std::clamp(v_, 0.0, p_->vdd);
        vz_ = std::clamp(vz_, 0.0, p_->vdd);
        time_ = last ? target : t0 + h;
        vtuneArea_ += 0.5 * (v0 + v_) * (time_ - t0);
        vd_ = p_->dummyTau > 0 ? vd_ + (v_ - vd_) * (1 - std::exp(-h / p_->dummyTau)) : v_;

        if (!dividerRunning_ || phase_ < nextTarget_) continue;

        // crossing time on the cubic Hermite of the phase
        double f1 = slope(time_, v_, vz_).phase;
        double m0 = k1.phase * h, m1 = f1 * h;
        double low = 0, high = 1;
        for (int i = 0; i < 40; ++i) {
            double s = 0.5 * (low + high);
            double s2 = s * s, s3 = s2 * s;
            double value = (2 * s3 - 3 * s2 + 1) * p0 + (s3 - 2 * s2 + s) * m0 + (-2 * s3 + 3 * s2) * phase_ +
                           (s3 - s2) * m1;
            (value < nextTarget_ ? low : high) = s;
        }
        double crossing = t0 + high * h;
        double edge = crossing + p_->divDelay;
        push(edge, Kind::FbEdge, dividerEpoch_ * 2 + (nextIsCompare_ ? 1 : 0));
        nextTarget_ += nextIsCompare_ ? compareToReload + swallow_ : reloadToCompare;
        nextIsCompare_ = !nextIsCompare_;
        if (edge < time_) {
            vtuneArea_ -= 0.5 * (v0 + v_) * (time_ - t0);
            time_ = t0;
            v_ = v0;
            vz_ = vz0;
            phase_ = p0;
            vd_ = vd0;
            return false;
        }
        target = std::min(target, edge);
    }
    return true;
}

void Loop::run(double until)
{
    stopped_ = false;
    while (!stopped_ && time_ < until) {
        double next = queue_.empty() ? until : std::min(until, queue_.top().time);
        if (!advance(next)) continue;
        while (!stopped_ && !queue_.empty() && queue_.top().time <= time_) {
            Event event = queue_.top();
            queue_.pop();
            handle(event);
        }
    }
}

void Loop::handle(const Event& event)
{
    switch (event.kind) {
    case Kind::RefRise:
        push(time_ + periodLength_, Kind::RefRise);
        push(time_ + periodLength_ / 2, Kind::RefFall);
        if (referenceOn(time_)) refRise();
        break;
    case Kind::RefFall:
        if (inputs_.refClk) {
            inputs_.refClk = false;
            evaluateLogic(Cause::Other);
        }
        break;
    case Kind::Period: {
        PeriodRecord record{time_, (phase_ - periodStartPhase_) / periodLength_, v_, state_, band_,
                            vtuneArea_ / periodLength_, stateStart_};
        periodStartPhase_ = phase_;
        vtuneArea_ = 0;
        push(time_ + periodLength_, Kind::Period);
        if (onPeriod) onPeriod(record);
        break;
    }
    case Kind::FbEdge:
        if (event.data / 2 == dividerEpoch_ && dividerRunning_) fbEdge(event.data % 2 == 1);
        break;
    case Kind::PfdReset:
        if (upQ_ && dnQ_) {
            upQ_ = dnQ_ = missQ_ = false;
            pfdChanged(true);
        }
        break;
    case Kind::PfdOut: {
        PfdSnapshot snapshot = pfdQueue_[event.data];
        if (snapshot.reset && upOut_ && dnOut_ && pumpConducting()) {
            double charge = p_->netCharge(state_, v_);
            v_ = std::clamp(v_ + charge / p_->cp, 0.0, p_->vdd);
            injected_ += charge;
        }
        int closing = (snapshot.up && !upOut_) + (snapshot.dn && !dnOut_);
        upOut_ = snapshot.up;
        dnOut_ = snapshot.dn;
        missOut_ = snapshot.miss;
        for (int i = 0; i < closing && pumpConducting(); ++i) shareWithDrains();
        if (refmissOut_ != snapshot.miss) {
            refmissOut_ = snapshot.miss;
            if (refmissOut_) ++refmissRises_;
            inputs_.refmiss = refmissOut_;
            evaluateLogic(Cause::Other);
        }
        break;
    }
    case Kind::Action:
        actions_[event.data]();
        break;
    }
}

void Loop::refRise()
{
    ++refRises_;
    if (!upQ_) {
        upQ_ = true;
        pfdChanged(false);
        if (dnQ_) push(time_ + p_->pfdReset, Kind::PfdReset);
    }
    inputs_.refClk = true;
    evaluateLogic(Cause::Other);
}

void Loop::fbEdge(bool rising)
{
    fbLevel_ = rising;
    inputs_.fb = rising;
    if (!rising) {
        swallow_ = pins_.n31 ? 1 : 0;
        evaluateLogic(Cause::FbFall);
        return;
    }

    ++fbRises_;
    bandLatch_ = pins_.band;
    changeBand(bandLatch_);

    // An fb edge that finds dn already on means a reference edge is missing:
    // the PFD stops the pump and raises refmiss until the next reference edge.
    // That includes an edge inside the reset delay, where the reset clears it.
    if (dnQ_) {
        if (!missQ_) {
            missQ_ = true;
            pfdChanged(false);
        }
    } else if (!dnQ_) {
        dnQ_ = true;
        pfdChanged(false);
        if (upQ_) push(time_ + p_->pfdReset, Kind::PfdReset);
    }
    evaluateLogic(Cause::FbRise);
}

void Loop::pfdChanged(bool reset)
{
    pfdQueue_.push_back(PfdSnapshot{upQ_, dnQ_, missQ_, reset});
    push(time_ + p_->pfdDelay, Kind::PfdOut, static_cast<int>(pfdQueue_.size() - 1));
}

void Loop::evaluateLogic(Cause cause)
{
    logic_->apply(inputs_);
    LogicOutputs next = logic_->outputs();
    bool exempt = cause == Cause::Exempt || !inputs_.rstN;

    bool pumpPinsMoved = next.bw != pins_.bw || next.enCp != pins_.enCp || next.hold != pins_.hold;
    if (pumpPinsMoved && !exempt && cause != Cause::FbFall) ++contract_.pumpPinsOffFallingEdge;
    if (next.bw != pins_.bw && pumpConducting()) ++contract_.bwWhilePumping;
    if ((next.band != pins_.band || next.n31 != pins_.n31) && !exempt && cause != Cause::FbRise) {
        ++contract_.channelOffRisingEdge;
    }
    int bits = next.bw & 0x3f;
    if (next.bw != pins_.bw && (bits & (bits + 1)) != 0) ++contract_.bwNotThermometer;

    if (next.hold && !pins_.hold) v_ = vz_ = vd_ = p_->vdd / 2;
    bool changed = next.bw != pins_.bw || next.band != pins_.band || next.n31 != pins_.n31 ||
                   next.enCp != pins_.enCp || next.hold != pins_.hold;
    pins_ = next;
    int state = popcount(bits);
    if (state != state_) changeState(state);
    if (changed && onPins) onPins(pins_);
}

void Loop::changeState(int state)
{
    double charge = p_->stepCharge(state_, state);
    if (!pins_.hold) {
        v_ = std::clamp(v_ + charge / p_->cp, 0.0, p_->vdd);
        injected_ += charge;
    }
    if (state > state_ && p_->pumpEnable[state] > 0) {
        rampFrom_ = std::ldexp(1.0, state_ - state);
        rampTime_ = time_;
        rampTau_ = p_->pumpEnable[state] / std::log(100.0);
    } else {
        rampTau_ = 0;
    }
    state_ = state;
    stateStart_ = time_;
}

// A leg's drain node rests near the dummy node, and when its out switch closes it shares its
// charge with vtune. Half the state's capacitance switches on each side.
void Loop::shareWithDrains()
{
    double capacitance = 0.5 * (v_ < vd_ ? p_->shareBelow[state_] : p_->shareAbove[state_]);
    if (capacitance <= 0) return;
    double moved = capacitance / (p_->cp + capacitance) * (vd_ - v_);
    v_ = std::clamp(v_ + moved, 0.0, p_->vdd);
    shared_ += moved * p_->cp;
}

void Loop::changeBand(int band)
{
    if (band == band_) return;
    double offset = bandOffset_ != 0 ? bandOffset_ * std::exp(-(time_ - bandOffsetTime_) / p_->bandSettle) : 0;
    bandOffset_ = p_->bandSettle > 0 ? offset + p_->frequency(band_, v_) - p_->frequency(band, v_) : 0;
    bandOffsetTime_ = time_;
    band_ = band;
}

}  // namespace dipra
