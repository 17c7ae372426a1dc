# Loop model library, bound generator and tests

MODEL_SOURCES := $(filter-out model/src/verilated_controller%,$(wildcard model/src/*.cpp))
MODEL_HEADERS := $(wildcard model/src/*.hpp)
MODEL_OBJECTS := $(patsubst model/src/%.cpp,build/model/%.o,$(MODEL_SOURCES))
MODEL_LIBRARY := build/model/libpllmodel.a

MODEL_LIBS += $(MODEL_LIBRARY)
MODEL_INCLUDES += -Imodel/src
ALL_TARGETS += $(BUILD)/test_model $(BUILD)/pll_bounds $(BUILD)/pll_noise $(BUILD)/pll_model
TEST_TARGETS += test-model

.PHONY: test-model bounds phase-noise-plot

build/model/%.o: model/src/%.cpp $(MODEL_HEADERS)
	@mkdir -p build/model
	$(CXX) $(CXXFLAGS) -Imodel/src -c -o $@ $<

$(MODEL_LIBRARY): $(MODEL_OBJECTS)
	@rm -f $@
	ar rcs $@ $^

$(BUILD)/test_model: $(wildcard model/tests/*.cpp) $(wildcard model/tests/*.hpp) $(MODEL_LIBRARY)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Imodel/src -Imodel/tests -DCASES_DIR='"tests/cases"' -o $@ \
		$(wildcard model/tests/*.cpp) $(MODEL_LIBRARY) $(GTEST_LIBS)

$(BUILD)/pll_bounds: model/tools/make_bounds.cpp $(MODEL_LIBRARY)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Imodel/src -o $@ $< $(MODEL_LIBRARY)

$(BUILD)/pll_noise: model/tools/noise_table.cpp $(MODEL_LIBRARY)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Imodel/src -o $@ $< $(MODEL_LIBRARY)

# Rows and cases from parameter files, with the Verilated pll_ctrl
$(BUILD)/pll_model: model/tools/run_model.cpp $(MODEL_LIBRARY) $(MODEL_LIBS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -o $@ $< $(MODEL_LIBS) $(MODEL_LDFLAGS)

test-model: $(BUILD)/test_model
	$(BUILD)/test_model

# Regenerates the bound table from the parameters that the model bench wrote
# at every corner with --out $(BOUND_OUT)-CORNER, and from any characterised
# crossings listed in BOUND_EXTRA (BOUND_FLAGS=--as-given takes every file
# as it stands instead of deriving its crossings). BOUND_GUARD lists pairs
# A:B of parameter files of one corner that differ only in simulator
# accuracy, from which the guard band is sized. A missing file stops it
# before rtl/pll_bounds.svh is touched.
BOUND_CORNERS ?= tt ss ff
BOUND_OUT ?= build/signoff/model
BOUND_PARAMETERS ?= $(foreach corner,$(BOUND_CORNERS),$(BOUND_OUT)-$(corner)/spec/model/$(corner)/parameters.txt) $(BOUND_EXTRA)
BOUND_GUARD ?=
bounds: $(BUILD)/pll_bounds
	$(BUILD)/pll_bounds $(BOUND_FLAGS) $(foreach pair,$(BOUND_GUARD),--guard $(subst :, ,$(pair))) rtl/pll_bounds.svh $(BOUND_PARAMETERS)

# Draws doc/phase_noise_tt.png from the tt parameters at one code (PLOT_CODE = zeta icp16 gain)
PLOT_CODE ?= 1 64 128
phase-noise-plot: $(BUILD)/pll_noise
	model/tools/plot_phase_noise.sh $(PLOT_CODE)
