#pragma once

#include <memory>

#include "logic.hpp"

namespace dipra {

// which elaboration of rtl/dipra_ctrl.sv: register defaults, or the logic
// bench's preset contents (tests/cases/logic/preset.mk)
enum class Elaboration { Default, Preset };

std::unique_ptr<Logic> makeVerilatedLogic(Elaboration elaboration);

}  // namespace dipra
