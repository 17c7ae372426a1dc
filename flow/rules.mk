# Stock flow of pll_ctrl

TEST_TARGETS += test-flow

.PHONY: flow test-flow

# Figures of the flow's router log and timing reports
test-flow:
	python3 tests/test_flow_figures.py

# The whole flow, as the sign-off's flow bench runs it (about half an hour on two cores)
flow:
	flow/run.sh
