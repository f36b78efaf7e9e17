# logic: Verilator lint in make all, Icarus testbenches in make test
ALL_PARTS += lint-rtl
TEST_PARTS += test-rtl

RTL_SOURCES = $(wildcard rtl/*.sv)

.PHONY: lint-rtl test-rtl test-rtl-verilator

lint-rtl: $(BUILD)/rtl/lint.done

$(BUILD)/rtl/lint.done: $(RTL_SOURCES)
	@mkdir -p $(@D)
	verilator --lint-only -Wall --top-module dipra_ctrl $(RTL_SOURCES)
	touch $@

test-rtl:
	bash benches/logic_reset.sh
	bash tests/rtl/run.sh

# the same testbench under Verilator, which the loop model builds on
test-rtl-verilator:
	bash tests/rtl/run.sh --verilator
