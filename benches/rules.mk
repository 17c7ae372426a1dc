# Charge balance tests of the mismatch bench

ALL_TARGETS += $(BUILD)/test_mismatch
TEST_TARGETS += test-mismatch

.PHONY: test-mismatch

# The code list reads the bound table through the model's reader, so the tests link the model library
$(BUILD)/test_mismatch: tests/test_mismatch.cpp benches/src/charge_balance.cpp benches/src/charge_balance.hpp benches/src/trace.hpp $(MODEL_LIBRARY) $(wildcard tests/cases/mismatch_*)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Ibenches/src -Imodel/src -DCASES_DIR='"tests/cases"' -o $@ tests/test_mismatch.cpp benches/src/charge_balance.cpp \
		$(MODEL_LIBRARY) $(GTEST_LIBS)

test-mismatch: $(BUILD)/test_mismatch
	$(BUILD)/test_mismatch
