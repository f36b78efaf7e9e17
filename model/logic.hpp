#pragma once

#include <stdexcept>
#include <string>

namespace dipra {

struct LogicInputs {
    bool fb = false;
    bool rstN = true;
    bool refClk = false;
    bool refmiss = false;
    bool spiSclk = false;
    bool spiCsN = true;
    bool spiMosi = false;
};

struct LogicOutputs {
    bool n31 = false;
    int band = 0;
    int bw = 0;  // bw[6:1] as bits 5..0
    bool enCp = false;
    bool hold = true;
    bool spiMiso = false;
};

// The loop talks to the control logic only through its pins.
class Logic {
public:
    virtual ~Logic() = default;
    virtual void apply(const LogicInputs& inputs) = 0;
    virtual LogicOutputs outputs() const = 0;

    // whole state to a file and back, where the logic supports it
    virtual void save(const std::string& path);
    virtual void restore(const std::string& path);
};

}  // namespace dipra

namespace dipra {

inline void Logic::save(const std::string&)
{
    throw std::runtime_error("this logic cannot save its state");
}

inline void Logic::restore(const std::string&)
{
    throw std::runtime_error("this logic cannot restore its state");
}

// Pins held at values that the caller sets, for runs without the logic.
class HeldLogic : public Logic {
public:
    LogicOutputs held;
    LogicInputs seen;
    void apply(const LogicInputs& inputs) override { seen = inputs; }
    LogicOutputs outputs() const override { return held; }
};

}  // namespace dipra
