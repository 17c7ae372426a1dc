# Charge balance tests of the mismatch bench

ALL_TARGETS += $(BUILD)/test_mismatch
TEST_TARGETS += test-mismatch

.PHONY: test-mismatch

$(BUILD)/test_mismatch: tests/test_mismatch.cpp tests/check.hpp benches/src/charge_balance.cpp benches/src/charge_balance.hpp benches/src/trace.hpp
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Ibenches/src -Itests -o $@ tests/test_mismatch.cpp benches/src/charge_balance.cpp

test-mismatch: $(BUILD)/test_mismatch
	$(BUILD)/test_mismatch
