# Logic bench and reset test

LOGIC_BENCH := $(BUILD)/logic_bench
ALL_TARGETS += $(LOGIC_BENCH)
TEST_TARGETS += test-logic-tools test-logic

.PHONY: test-logic test-logic-tools

# The model library comes from model/rules.mk, read after this file
.SECONDEXPANSION:
$(LOGIC_BENCH): tb/logic_bench.cpp $$(MODEL_LIBS) $$(wildcard model/src/*.hpp) $$(wildcard model/tests/*.hpp)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Imodel/src -Imodel/tests -o $@ tb/logic_bench.cpp $(MODEL_LIBS) $(MODEL_LDFLAGS)

test-logic: $(LOGIC_BENCH)
	tb/run_logic.sh

test-logic-tools:
	tb/test_bounds_functions.sh
