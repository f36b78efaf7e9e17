#include "verilated_logic.hpp"

#include <verilated.h>
#include <verilated_save.h>

#include "Vdipra_ctrl.h"
#include "Vdipra_preset.h"

// The logic is built without timing, so nothing calls this.
double sc_time_stamp() { return 0; }

namespace dipra {

namespace {

// A context left at its default starts a pool of worker threads (seven on eight cores), and the
// figures build thousands of contexts, one for each hop. The logic is Verilated single-threaded,
// so one thread is all it uses, and the figures come out the same to the last digit.
std::unique_ptr<VerilatedContext> singleThreadContext()
{
    auto context = std::make_unique<VerilatedContext>();
    context->threads(1);
    return context;
}

template <typename Model>
class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(singleThreadContext()), model_(std::make_unique<Model>(context_.get()))
    {
        LogicInputs start;
        start.rstN = false;
        apply(start);
    }

    ~VerilatedLogic() override { model_->final(); }

    void apply(const LogicInputs& inputs) override
    {
        model_->fb = inputs.fb;
        model_->rst_n = inputs.rstN;
        model_->ref_clk = inputs.refClk;
        model_->refmiss = inputs.refmiss;
        model_->spi_sclk = inputs.spiSclk;
        model_->spi_cs_n = inputs.spiCsN;
        model_->spi_mosi = inputs.spiMosi;
        model_->eval();
    }

    void save(const std::string& path) override
    {
        VerilatedSave file;
        file.open(path);
        file << *model_;
        file.close();
    }

    void restore(const std::string& path) override
    {
        VerilatedRestore file;
        file.open(path);
        file >> *model_;
        file.close();
    }

    LogicOutputs outputs() const override
    {
        LogicOutputs out;
        out.n31 = model_->n31;
        out.band = model_->band & 0xf;
        out.bw = model_->bw & 0x3f;
        out.enCp = model_->en_cp;
        out.hold = model_->hold;
        out.spiMiso = model_->spi_miso;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Model> model_;
};

}  // namespace

std::unique_ptr<Logic> makeVerilatedLogic(Elaboration elaboration)
{
    if (elaboration == Elaboration::Preset) return std::make_unique<VerilatedLogic<Vdipra_preset>>();
    return std::make_unique<VerilatedLogic<Vdipra_ctrl>>();
}

}  // namespace dipra
