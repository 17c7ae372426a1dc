# nasturtium-clock build

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD := build/bin
CORNER ?= tt

MODEL_SOURCES := model/src/trace.cpp model/src/measure.cpp model/src/spice.cpp model/src/fixture.cpp
MEASURE_SOURCES := model/src/trace.cpp model/src/measure.cpp
BLOCKS := $(basename $(notdir $(wildcard circuits/*.sp)))

.PHONY: all test lock ring signoff behavioural plots clean $(addprefix bench-,$(BLOCKS))

all: $(BUILD)/pllbench $(BUILD)/test_measure

$(BUILD)/pllbench: model/src/pllbench.cpp $(MODEL_SOURCES) $(wildcard model/src/*.hpp)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Imodel/src -o $@ model/src/pllbench.cpp $(MODEL_SOURCES)

$(BUILD)/test_measure: tests/test_measure.cpp tests/check.hpp $(MEASURE_SOURCES) $(wildcard model/src/*.hpp)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Imodel/src -Itests -DCASES_DIR='"tests/cases"' -o $@ tests/test_measure.cpp $(MEASURE_SOURCES)

# Unit tests of the measurements
test: $(BUILD)/test_measure
	$(BUILD)/test_measure

# The closed loop on transistors at one corner, as sign-off runs it
lock: $(BUILD)/pllbench
	signoff sim signoff/pll.toml loop --corner $(CORNER)

# The ring's tuning range at one corner
ring: $(BUILD)/pllbench
	signoff sim signoff/pll.toml ring --corner $(CORNER)

# The whole sign-off, as CI runs it
signoff: all
	signoff run signoff/pll.toml

# The loop on behavioural blocks, with BLOCKS_ON_TRANSISTORS swapped in
behavioural: $(BUILD)/pllbench
	benches/behavioural/run.sh loop $(CORNER) $(BLOCKS_ON_TRANSISTORS)

# One block bench deck at one corner
$(addprefix bench-,$(BLOCKS)):
	benches/dev/run_deck.sh benches/$(patsubst bench-%,%,$@).sp $(CORNER)

# Plots for doc/ from the last ring and lock runs
plots:
	doc/plots/make_plots.sh

clean:
	rm -rf build
