# Doubled-wire margin table

TEST_TARGETS += test-wire-margins

.PHONY: wire-margins test-wire-margins

RUN ?= build/signoff/pll

# Name the run for the datasheet, for example RUN_NAME="clean-clone sign-off at 2d7d626"
wire-margins:
	$(if $(RUN_NAME),,$(error give the run a short name with RUN_NAME="..."))
	python3 doc/tools/wire_margins.py --run $(RUN) --run-name "$(RUN_NAME)"

test-wire-margins:
	python3 tests/test_wire_margins.py

# Tuning table check tests
TEST_TARGETS += test-plot-tuning

.PHONY: test-plot-tuning

test-plot-tuning:
	tests/test_plot_tuning.sh
