#pragma once

#include <functional>
#include <queue>
#include <string>
#include <vector>

#include "logic.hpp"
#include "params.hpp"

namespace dipra {

// mean oscillator frequency over one reference period, t at its end
struct PeriodRecord {
    double t;
    double f;
    double vtune;
    int state;
    int band;
    double vtuneMean = 0;   // over the period
    double stateStart = 0;  // time of the move into the present state
};

// breaches of the timing contract seen at the logic's pins
struct ContractCounts {
    int bwWhilePumping = 0;
    int bwNotThermometer = 0;
    int pumpPinsOffFallingEdge = 0;  // bw, en_cp or hold moved other than at fb falling
    int channelOffRisingEdge = 0;    // band or n31 moved other than at fb rising
};

class Loop {
public:
    Loop(const Params& params, Logic& logic);

    // A copy carries the whole loop state. After a copy, the logic it talks to
    // must hold the same state (restored from a save) and be bound here.
    void bind(Logic& logic) { logic_ = &logic; }

    // Start at a compare edge with zero phase error, both filter nodes at vtune.
    void initialise(double vtune, int band, bool n31);

    void run(double until);
    void stop() { stopped_ = true; }
    void at(double time, std::function<void()> action);

    // pins from outside the IP
    void setResetN(bool level);
    void setSpi(bool sclk, bool csN, bool mosi);
    void setReferenceGaps(const std::vector<std::pair<double, double>>& gaps) { referenceGaps_ = gaps; }

    // read the logic's pins again after the harness changed a stand-in logic
    void evaluate();

    std::function<void(const PeriodRecord&)> onPeriod;
    std::function<void(const LogicOutputs&)> onPins;  // after the logic's outputs change

    double time() const { return time_; }
    double vtune() const { return v_; }
    double vzero() const { return vz_; }
    double vdummy() const { return vd_; }
    int state() const { return state_; }
    int oscillatorBand() const { return band_; }
    bool refmiss() const { return refmissOut_; }
    long refmissRises() const { return refmissRises_; }
    bool fb() const { return fbLevel_; }
    long fbRisingEdges() const { return fbRises_; }
    long refRisingEdges() const { return refRises_; }
    double oscillatorFrequency() const;
    const LogicOutputs& pins() const { return pins_; }
    const ContractCounts& contract() const { return contract_; }
    void clearContract() { contract_ = ContractCounts{}; }

    // charge put on vtune so far by step_q and pump_qnet, and by the legs' drain nodes
    double injectedCharge() const { return injected_; }
    double sharedCharge() const { return shared_; }

    // integration steps: pump off, pump on, vtune held
    double stepOff = 2e-9;
    double stepOn = 25e-12;
    double stepHold = 5e-9;

private:
    enum class Kind { RefRise, RefFall, Period, FbEdge, PfdOut, PfdReset, Action };
    enum class Cause { Exempt, FbRise, FbFall, Other };
    struct Event {
        double time;
        long order;
        Kind kind;
        int data;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };
    struct PfdSnapshot {
        bool up;
        bool dn;
        bool miss;
        bool reset;
    };
    struct Derivative {
        double v, vz, phase;
    };

    void push(double time, Kind kind, int data = 0);
    void handle(const Event& event);
    bool advance(double target);
    Derivative slope(double t, double v, double vz) const;
    double pumpCurrent(double t, double v) const;
    bool pumpConducting() const;
    bool referenceOn(double t) const;

    void refRise();
    void fbEdge(bool rising);
    void pfdChanged(bool reset);
    void evaluateLogic(Cause cause);
    void changeState(int state);
    void changeBand(int band);
    void shareWithDrains();

    const Params* p_;
    Logic* logic_;
    LogicInputs inputs_;
    LogicOutputs pins_;
    ContractCounts contract_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    std::vector<std::function<void()>> actions_;
    long order_ = 0;
    bool stopped_ = false;

    double time_ = 0;
    double v_ = 0;
    double vz_ = 0;
    double vd_ = 0;  // the pump's dummy node
    double shared_ = 0;
    double phase_ = 0;
    double periodStartPhase_ = 0;
    double periodLength_ = 0;
    double vtuneArea_ = 0;  // integral of vtune over the present period

    // oscillator band and its transient
    int band_ = 0;
    double bandOffset_ = 0;
    double bandOffsetTime_ = 0;

    // pump state and the ramp of joining legs
    int state_ = 0;
    double stateStart_ = 0;
    double rampFrom_ = 1;
    double rampTime_ = 0;
    double rampTau_ = 0;
    double injected_ = 0;

    // divider
    bool dividerRunning_ = true;
    int dividerEpoch_ = 0;
    bool fbLevel_ = false;
    bool nextIsCompare_ = true;
    double nextTarget_ = 0;
    int swallow_ = 0;
    int bandLatch_ = 0;
    long fbRises_ = 0;
    long refRises_ = 0;

    // PFD flops and its delayed outputs
    bool upQ_ = false, dnQ_ = false, missQ_ = false;
    bool upOut_ = false, dnOut_ = false, missOut_ = false;
    bool refmissOut_ = false;
    long refmissRises_ = 0;
    std::vector<PfdSnapshot> pfdQueue_;
    size_t pfdHead_ = 0;

    std::vector<std::pair<double, double>> referenceGaps_;
};

}  // namespace dipra
