# nasturtium-clock build

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD := build/bin
CORNER ?= tt

# ngspice runs side by side for targets run alone; the sign-off leaves it unset, so one at a time
JOBS ?= 3

BENCH_SOURCES := $(wildcard benches/src/*.cpp)
BENCH_HEADERS := $(wildcard benches/src/*.hpp)
MEASURE_SOURCES := benches/src/trace.cpp benches/src/measure.cpp benches/src/variation.cpp benches/src/bound_codes.cpp \
	benches/src/ngspice_log.cpp benches/src/range_measure.cpp
BLOCKS := $(basename $(notdir $(wildcard circuits/*.sp)))

# The unit tests run on GoogleTest (Debian's libgtest-dev), whose main runs every case;
# drop the variables that would make it run only some of them
GTEST_LIBS ?= -lgtest_main -lgtest -pthread
unexport GTEST_FILTER GTEST_TOTAL_SHARDS GTEST_SHARD_INDEX GTEST_FLAGFILE GTEST_FAIL_FAST

# Each part adds its own targets to ALL_TARGETS and TEST_TARGETS
ALL_TARGETS := $(BUILD)/pllbench $(BUILD)/test_measure
TEST_TARGETS := test-measure

.PHONY: all build-all test test-measure lock ring crossings tuning-curves signoff plots clean $(addprefix bench-,$(BLOCKS))

all: build-all

-include rtl/rules.mk tb/rules.mk model/rules.mk doc/rules.mk flow/rules.mk $(wildcard benches/rules*.mk)

build-all: $(ALL_TARGETS)

# The bench command links the loop model's library (MODEL_LIBS, from model/rules.mk)
$(BUILD)/pllbench: $(BENCH_SOURCES) $(BENCH_HEADERS) $(MODEL_LIBS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Ibenches/src $(MODEL_INCLUDES) -o $@ $(BENCH_SOURCES) $(MODEL_LIBS) $(MODEL_LDFLAGS)

MEASURE_TESTS := tests/test_measure.cpp tests/test_variation.cpp tests/test_bound_codes.cpp tests/test_period.cpp tests/test_duty.cpp \
                 tests/test_ngspice_log.cpp tests/test_pulse.cpp tests/test_range_measure.cpp

$(BUILD)/test_measure: $(MEASURE_TESTS) $(MEASURE_SOURCES) $(BENCH_HEADERS) tests/piecewise.hpp
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Ibenches/src -Imodel/src -Itests -DCASES_DIR='"tests/cases"' -o $@ $(MEASURE_TESTS) $(MEASURE_SOURCES) \
		$(GTEST_LIBS)

# Unit tests of the measurements, the model and the logic
test: $(TEST_TARGETS)

test-measure: $(BUILD)/test_measure
	$(BUILD)/test_measure

# The closed loop on transistors at one corner, as sign-off runs it
lock: $(BUILD)/pllbench
	PLLBENCH_JOBS=$(JOBS) signoff sim signoff/pll.toml loop --corner $(CORNER)

# The ring's tuning range at one corner
ring: $(BUILD)/pllbench
	PLLBENCH_JOBS=$(JOBS) signoff sim signoff/pll.toml ring --corner $(CORNER)

# Each block's shortest bench at the four corner crossings, two runs at a time (not in CI)
CROSSINGS_OUT ?= build/crossings
crossings: $(BUILD)/pllbench
	benches/dev/crossings.sh $(CROSSINGS_OUT) 2

# The whole sign-off, as CI runs it
signoff: all
	signoff run signoff/pll.toml

# One block bench deck at one corner
$(addprefix bench-,$(BLOCKS)):
	benches/dev/run_deck.sh benches/$(patsubst bench-%,%,$@).sp $(CORNER)

# Ring frequency at five offsets in every band, redrawing doc/tuning_$(CORNER).png (not in CI)
TUNING_OUT ?= build/tuning-$(CORNER)
tuning-curves: $(BUILD)/pllbench
	benches/dev/tuning_curves.sh $(CORNER) $(TUNING_OUT) 2

# The lock plot for doc/ from the last lock run
plots:
	doc/plots/make_plots.sh

clean:
	rm -rf build
