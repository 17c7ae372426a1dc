# Wire load check tests

TEST_TARGETS += test-wire-loads

.PHONY: test-wire-loads

test-wire-loads:
	tests/test_wire_loads.sh
