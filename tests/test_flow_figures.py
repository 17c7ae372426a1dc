#!/usr/bin/env python3
# Flow figure tests

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_figures.py"
sys.path.insert(0, str(SCRIPT.parent))
import flow_figures  # noqa: E402

failures = 0


def check(condition, text):
    global failures
    print(f"test_flow_figures: {'pass' if condition else 'FAIL'}: {text}", flush=True)
    if not condition:
        failures += 1


def near(actual, expected):
    return abs(actual - expected) <= 1e-9


def case(name):
    return (CASES / name).read_text()


def refused(function, *arguments):
    try:
        function(*arguments)
    except flow_figures.ReportError:
        return True
    return False


# Route violations
check(flow_figures.route_violations(case("flow_route_clean.log")) == 0, "clean route reads 0 after 57 and 3")
check(flow_figures.route_violations(case("flow_route_dirty.log")) == 12, "the last pass's 12, not the first or least")
check(refused(flow_figures.route_violations, case("flow_route_truncated.log")), "a log cut inside a pass is refused")
check(refused(flow_figures.route_violations, case("flow_route_garbled.log")), "a garbled count is refused")
check(refused(flow_figures.route_violations, ""), "an empty log is refused")

# Slack in ps and in ns
setup, hold = flow_figures.corner_slacks(case("flow_timing_slow.log"), "slow")
check(near(setup, 0.0955) and near(hold, 0.012125), f"worst of both clocks in ns ({setup}, {hold})")
setup, hold = flow_figures.corner_slacks(case("flow_timing_ns.log"), "slow")
check(near(setup, 0.0955) and near(hold, 0.012125), f"a report in ns reads the same ({setup}, {hold})")

# Reverse the slack lines so that the worst comes first
lines = case("flow_timing_slow.log").splitlines()
header = [line for line in lines if not line.startswith("slack ")]
slacks = [line for line in lines if line.startswith("slack ")]
setup, hold = flow_figures.corner_slacks("\n".join(header + slacks[::-1]), "slow")
check(near(setup, 0.0955) and near(hold, 0.012125), "the same worst in the reverse order")

# Negative slack on either clock
setup, hold = flow_figures.corner_slacks(case("flow_timing_negative.log"), "fast")
check(near(setup, -0.0425) and near(hold, -0.00375), f"negative slack keeps its sign ({setup}, {hold})")

# Bad reports
check(refused(flow_figures.corner_slacks, case("flow_timing_slow.log"), "fast"), "a report of the other corner")
check(refused(flow_figures.corner_slacks, case("flow_timing_no_hold.log"), "slow"), "a clock without hold slack")
check(refused(flow_figures.corner_slacks, case("flow_timing_garbled.log"), "slow"), "a garbled slack line")
check(refused(flow_figures.corner_slacks, case("flow_timing_none.log"), "slow"), "a clock with no timed path")
check(refused(flow_figures.corner_slacks, case("flow_timing_unconstrained.log"), "slow"), "an unconstrained slack")
check(refused(flow_figures.corner_slacks, case("flow_timing_no_unit.log"), "slow"), "a report without its time unit")

# Run the command on good and missing reports
good = subprocess.run([sys.executable, str(SCRIPT), "--route-log", str(CASES / "flow_route_dirty.log"),
                       "--timing", f"slow={CASES / 'flow_timing_slow.log'}",
                       "--timing", f"fast={CASES / 'flow_timing_negative.log'}"],
                      capture_output=True, text=True)
expected = ["route_violations = 12", "setup_slack_slow_ns = 0.095500", "hold_slack_slow_ns = 0.012125",
            "setup_slack_fast_ns = -0.042500", "hold_slack_fast_ns = -0.003750"]
check(good.returncode == 0 and good.stdout.split("\n")[:-1] == expected, f"command prints {good.stdout.split(chr(10))}")
missing = subprocess.run([sys.executable, str(SCRIPT), "--route-log", str(CASES / "flow_route_clean.log"),
                          "--timing", f"slow={CASES / 'flow_timing_missing.log'}"],
                         capture_output=True, text=True)
check(missing.returncode != 0 and "slack" not in missing.stdout, "a missing report fails and prints no slack")

print(f"test_flow_figures: {failures} failures", flush=True)
sys.exit(1 if failures else 0)
