# Loop model around the Verilated logic; included by the top-level Makefile

MODEL_SOURCES = $(filter-out model/main.cpp,$(wildcard model/*.cpp))
MODEL_OBJECTS = $(MODEL_SOURCES:model/%.cpp=$(OBJ)/model/%.o)
MODEL_TEST_OBJECTS = $(OBJ)/model/tests/test_model.o
VERILATED = $(BUILD)/model
RTL_SOURCES = $(wildcard rtl/*.sv)
VERILATOR_INCLUDE = $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)/include

# Verilator's own make gets -O2 in place of its -Os, and one thread.
VERILATOR_FLAGS = --cc --build --savable -O2 -j 1 --threads 1 -Wno-fatal --top-module dipra_ctrl \
	-MAKEFLAGS 'OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2'

include tests/cases/logic/preset.mk

ALL_PARTS += model
TEST_PARTS += test-model

.PHONY: model test-model

model: $(BIN)/dipra_model $(BIN)/dipra_logic_bench

$(VERILATED)/default/Vdipra_ctrl__ALL.a: $(RTL_SOURCES) model/rules.mk
	@mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) --prefix Vdipra_ctrl -Mdir $(@D) $(RTL_SOURCES) > $(@D)/build.log

$(VERILATED)/preset/Vdipra_preset__ALL.a: $(RTL_SOURCES) tests/cases/logic/preset.mk model/rules.mk
	@mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) --prefix Vdipra_preset $(LOGIC_PRESET) -Mdir $(@D) $(RTL_SOURCES) > $(@D)/build.log

# the default build leaves Verilator's own library beside its model
$(VERILATED)/default/libverilated.a: $(VERILATED)/default/Vdipra_ctrl__ALL.a ;

VERILATED_LIBRARIES = $(VERILATED)/default/Vdipra_ctrl__ALL.a $(VERILATED)/preset/Vdipra_preset__ALL.a \
	$(VERILATED)/default/libverilated.a

$(OBJ)/model/verilated_logic.o: model/verilated_logic.cpp $(VERILATED)/default/Vdipra_ctrl__ALL.a \
		$(VERILATED)/preset/Vdipra_preset__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -I$(VERILATED)/default -I$(VERILATED)/preset -isystem $(VERILATOR_INCLUDE) \
		-isystem $(VERILATOR_INCLUDE)/vltstd -c $< -o $@

$(OBJ)/model/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(OBJ)/model/tests/%.o: tests/model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -Imodel -c $< -o $@

$(OBJ)/model/bench/%.o: model/bench/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -Imodel -c $< -o $@

$(BIN)/dipra_model: $(OBJ)/model/main.o $(MODEL_OBJECTS) $(VERILATED_LIBRARIES)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(BIN)/dipra_logic_bench: $(OBJ)/model/bench/logic_bench.o $(MODEL_OBJECTS) $(VERILATED_LIBRARIES)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(BIN)/test_model: $(MODEL_TEST_OBJECTS) $(MODEL_OBJECTS) $(VERILATED_LIBRARIES)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

test-model: $(BIN)/test_model $(BIN)/dipra_model
	$(BIN)/test_model $(BIN)/dipra_model tests/cases/model

-include $(MODEL_OBJECTS:.o=.d) $(OBJ)/model/main.d $(OBJ)/model/bench/logic_bench.d $(MODEL_TEST_OBJECTS:.o=.d)

# hop plot for the docs (doc/plots/hop.sh), not part of the build
.PHONY: hop-plot

$(BIN)/hop_plot: model/plot/hop_plot.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< -lz -o $@

hop-plot: $(BIN)/dipra_model $(BIN)/hop_plot
	bash doc/plots/hop.sh
