CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra
CPPFLAGS = -MMD -MP

BUILD = build
BIN = $(BUILD)/bin
OBJ = $(BUILD)/obj

MEAS_OBJECTS = $(OBJ)/meas/lockmeas.o $(OBJ)/meas/waveform.o
TEST_OBJECTS = $(OBJ)/tests/test_lockmeas.o

.PHONY: all meas test test-meas test-char signoff behav lock-full crossings clean

.DEFAULT_GOAL := all

# each part adds its own targets to ALL_PARTS and TEST_PARTS
ALL_PARTS = meas
TEST_PARTS = test-meas test-char
include $(wildcard rtl/rules.mk model/rules.mk benches/bandtemp/rules.mk tests/meas/rules.mk layout/rules.mk)

all: $(ALL_PARTS)

test: $(TEST_PARTS)

meas: $(BIN)/lockmeas

test-meas: $(BIN)/lockmeas $(BIN)/test_lockmeas
	$(BIN)/test_lockmeas $(BIN)/lockmeas

$(BIN)/lockmeas: $(MEAS_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/test_lockmeas: $(TEST_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(OBJ)/meas/%.o: benches/meas/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(OBJ)/tests/%.o: tests/meas/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

# whole sign-off run, every bench at every corner
signoff: all
	signoff run signoff/dipra.toml
	signoff run signoff/cpf.toml

# loop at the design's numbers on ideal blocks (benches/loop_behav.sp)
behav:
	@mkdir -p $(BUILD)/behav
	cd $(BUILD)/behav && ngspice -b ../../benches/loop_behav.sp > loop_behav.log

# whole loop on transistors at typ, hours long; LOCK_FULL_STOP shortens it
LOCK_FULL_STOP ?= 3.2e-6
lock-full: all
	signoff sim signoff/dipra.toml lock --corner typ
	bash benches/lock_full.sh build/signoff/dipra.sim.lock/spec/lock/typ $(LOCK_FULL_STOP)

clean:
	rm -rf $(BIN) $(OBJ) $(BUILD)/behav $(BUILD)/lockfull $(BUILD)/model $(BUILD)/rtl

-include $(MEAS_OBJECTS:.o=.d) $(TEST_OBJECTS:.o=.d)

# each block's shortest bench at the crossed corners, once, outside CI
crossings: all
	bash benches/crossings.sh

# known-answer tests of the model bench's oscillator table
test-char:
	bash tests/meas/test_osc_table.sh benches/char/osc_table.awk
