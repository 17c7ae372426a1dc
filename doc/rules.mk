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

# Specification table of the datasheet, from one or more sign-off values files
TEST_TARGETS += test-spec-table

.PHONY: spec-table test-spec-table

# Name each run, for example SPEC_RUNS="sign-off-at-abc1234=build/signoff/pll/spec/values.csv"
spec-table:
	$(if $(SPEC_RUNS),,$(error list the runs with SPEC_RUNS="NAME=values.csv ..."))
	python3 doc/tools/spec_table.py $(SPEC_RUNS)

test-spec-table:
	python3 tests/test_spec_table.py
