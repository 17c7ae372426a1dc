# Comparator trim tests

ALL_TARGETS += $(BUILD)/test_comparator
TEST_TARGETS += test-comparator

.PHONY: test-comparator

$(BUILD)/test_comparator: tests/test_comparator.cpp benches/src/comparator_trim.cpp benches/src/comparator_trim.hpp
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Ibenches/src -o $@ tests/test_comparator.cpp benches/src/comparator_trim.cpp $(GTEST_LIBS)

test-comparator: $(BUILD)/test_comparator
	$(BUILD)/test_comparator
