# Characterisation tests

ALL_TARGETS += $(BUILD)/test_characterise
TEST_TARGETS += test-characterise

.PHONY: test-characterise

CHARACTERISE_SOURCES := benches/src/characterise.cpp benches/src/bench.cpp benches/src/spice.cpp \
	benches/src/fixture.cpp $(MEASURE_SOURCES)

$(BUILD)/test_characterise: tests/test_characterise.cpp $(CHARACTERISE_SOURCES) $(BENCH_HEADERS) $(MODEL_LIBS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Ibenches/src $(MODEL_INCLUDES) -DCASES_DIR='"tests/cases"' -o $@ \
		tests/test_characterise.cpp $(CHARACTERISE_SOURCES) $(MODEL_LIBS) $(GTEST_LIBS)

test-characterise: $(BUILD)/test_characterise
	$(BUILD)/test_characterise
