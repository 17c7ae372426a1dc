#!/usr/bin/env python3
# Wire-margin table tests

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "tools" / "wire_margins.py"
sys.path.insert(0, str(SCRIPT.parent))
import wire_margins  # noqa: E402

failures = 0


def check(condition, text):
    global failures
    print(f"test_wire_margins: {'pass' if condition else 'FAIL'}: {text}", flush=True)
    if not condition:
        failures += 1


def near(actual, expected, tolerance=1e-9):
    return actual is not None and abs(actual - expected) <= tolerance


def rows_of(values="wire_margins_values_good.csv", limits="wire_margins_limits.toml",
            report="wire_margins_report.json"):
    return wire_margins.margin_rows(CASES, CASES / limits, CASES / values, CASES / report)[0]


def fails(text, function, *arguments):
    try:
        function(*arguments)
    except wire_margins.MarginError as error:
        check(True, f"{text} fails ({error})")
        return
    check(False, f"{text} fails")


def find(rows, name, corner=None):
    return next(row for row in rows if row["spec"]["name"] == name and row.get("corner") == corner)


# Check the known margins and shares, with duplicates in both orders
for values in ("wire_margins_values_good.csv", "wire_margins_values_reversed.csv"):
    rows = rows_of(values)
    level_tt, level_ss = find(rows, "level", "tt"), find(rows, "level", "ss")
    offset_tt, offset_ss = find(rows, "offset", "tt"), find(rows, "offset", "ss")
    check(near(level_tt["margin_1x"], 1.0) and near(level_tt["margin_2x"], 0.5) and near(level_tt["share_pct"], -50),
          f"{values}: a min row's margin and share at tt (1.0 to 0.5 GHz, -50 %)")
    check(level_ss["value_1x"] == 4.5 and near(level_ss["margin_2x"], 0.6) and near(level_ss["share_pct"], 20),
          f"{values}: a min row takes the least of two values and gains margin at ss (+20 %)")
    check(near(offset_tt["margin_1x"], 10) and near(offset_tt["margin_2x"], 5) and near(offset_tt["share_pct"], -50),
          f"{values}: a max row's margin and share at tt (10 to 5 ps, -50 %)")
    check(offset_ss["value_1x"] == 12.0 and near(offset_ss["share_pct"], -1.25) and offset_ss["below_noise"],
          f"{values}: a max row takes the greatest of two values, and a 0.1 ps move is below 0.25 ps")
    check(not offset_tt["below_noise"] and not level_tt["below_noise"], f"{values}: moves above the noise are kept")
    duty = find(rows, "duty")
    check(duty["not_run"] == "there is no [[bench]] named duty yet", f"{values}: a row with no figure is not run")

# Check the rendered table
part = wire_margins.render(rows_of(), ["schematic"], "test run")
check("from the test run (schematic)" in part and "-50 %" in part and "+20 %" in part and "below noise" in part
      and "not run" in part, "the table names the run and carries shares, noise and rows not run")

# Check the cycle measure on a square wave with edges at 105, 305 and 555 ps
times, values = [0.0], [0.0]
for rise in (100e-12, 300e-12, 550e-12):
    times += [rise, rise + 10e-12, rise + 100e-12, rise + 110e-12]
    values += [0.0, 0.7, 0.7, 0.0]
edges = wire_margins.rising_edges(times, values, 0.35, 0.07)
check(len(edges) == 3 and all(near(edge, expected, 1e-15) for edge, expected in zip(edges, (105e-12, 305e-12, 555e-12))),
      "rising edges at 105, 305 and 555 ps, falling edges ignored")
mean, spread = wire_margins.cycle_spread(edges)
check(near(mean, 2 / 450e-12 * 1e-9, 1e-9) and near(spread, 5.0 - mean, 1e-9),
      "cycles of 5 and 4 GHz give a mean of 4.444 GHz and a spread of 0.556 GHz")

# Check the settling spread, the larger of two runs in either order
small, large = CASES / "wire_margins_loop_small.log", CASES / "wire_margins_loop_large.log"
for first, second in ((small, large), (large, small)):
    spreads = [wire_margins.settle_spread(log) for log in (first, second)]
    check(max(spreads) == 2.25, f"settling spread takes the larger run ({first.name} first)")
fails("a garbled settling spread", wire_margins.settle_spread, CASES / "wire_margins_loop_garbled.log")
fails("a log without a settling spread", wire_margins.settle_spread, CASES / "wire_margins_loop_short.log")

# Check the mismatch tolerance at the worst pump code, which doubles at code 32
check(wire_margins.mismatch_tolerance(CASES / "wire_margins_mismatch_code32.log") == 0.5,
      "code 32 widens the search tolerance to 0.5 ps")
check(wire_margins.mismatch_tolerance(CASES / "wire_margins_mismatch_code79.log") == 0.25,
      "code 79 keeps the search tolerance at 0.25 ps")
fails("a garbled worst code", wire_margins.mismatch_tolerance, CASES / "wire_margins_mismatch_garbled.log")
fails("a log without a worst code", wire_margins.mismatch_tolerance, CASES / "wire_margins_loop_small.log")
fails("a missing mismatch log", wire_margins.mismatch_tolerance, CASES / "no_such_mismatch.log")

# Check the printed resolution rule
check(wire_margins.printed_resolution(4.31975) == 1e-5 and wire_margins.printed_resolution(35.0051) == 1e-4,
      "six printed digits give 1e-5 GHz at 4.3 GHz and 1e-4 % at 35 %")

# Check every broken input
fails("a wires2x row without its twin", rows_of, "wire_margins_values_good.csv", "wire_margins_limits_no_twin.toml")
fails("a values file without a unit column", rows_of, "wire_margins_values_no_unit.csv")
fails("a value that is not a number", rows_of, "wire_margins_values_garbled.csv")
fails("a value that is not finite", rows_of, "wire_margins_values_nan.csv")
fails("a value in another unit", rows_of, "wire_margins_values_unit.csv")
fails("a wires2x figure missing at one corner", rows_of, "wire_margins_values_one_corner.csv")
fails("a row not run with no reason", rows_of, "wire_margins_values_good.csv", "wire_margins_limits.toml",
      "wire_margins_report_no_reason.json")
fails("a missing values file", rows_of, "wire_margins_values_missing.csv")
fails("a missing report", rows_of, "wire_margins_values_good.csv", "wire_margins_limits.toml", "wire_margins_none.json")
fails("a missing limits file", rows_of, "wire_margins_values_good.csv", "wire_margins_none.toml")

# Check the write into a document between its markers
with tempfile.TemporaryDirectory() as folder:
    document = Path(folder) / "datasheet.rst"
    shutil.copy(CASES / "wire_margins_document.rst", document)
    wire_margins.splice(document, part)
    text = document.read_text()
    check("old table" not in text and text.startswith("Title") and text.rstrip().endswith("Text after.")
          and text.count(wire_margins.BEGIN_MARKER) == 1 and "from the test run" in text,
          "the table replaces the part between the markers and keeps the rest")
    shutil.copy(CASES / "wire_margins_document_bare.rst", document)
    fails("a document without markers", wire_margins.splice, document, part)

# Check the command fails on a run folder with no values
with tempfile.TemporaryDirectory() as folder:
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", folder, "--run-name", "empty run",
                             "--limits", str(CASES / "wire_margins_limits.toml"), "--document", "-"],
                            capture_output=True, text=True)
    check(result.returncode != 0 and "no values file" in result.stderr, "the command fails on a run with no values")

print(f"test_wire_margins: {'all passed' if failures == 0 else f'{failures} failed'}", flush=True)
sys.exit(1 if failures else 0)
