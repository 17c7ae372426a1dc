#!/usr/bin/env python3
# Specification table tests

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "tools"))
import spec_table  # noqa: E402

failures = 0


def check(condition, text):
    global failures
    print(f"test_spec_table: {'pass' if condition else 'FAIL'}: {text}", flush=True)
    if not condition:
        failures += 1


def fails(text, function, *arguments):
    try:
        function(*arguments)
    except spec_table.TableError as error:
        check(True, f"{text} fails ({error})")
        return
    check(False, f"{text} fails")


def cells_of(lines, name):
    """The seven cells of the row whose first cell starts with name."""
    for index, line in enumerate(lines):
        if line.startswith(f"   * - {name}"):
            return [line[len("   * - "):]] + [cell[len("     - "):] for cell in lines[index + 1:index + 7]]
    return None


rows = spec_table.read_rows(CASES / "spec_table_limits.toml", CASES / "spec_table_config.toml")
check([row["name"] for row in rows] == ["overlap", "reset_pulse", "violations", "margin"],
      "rows of the limits, then of the configuration")

# Mark misses at either end, and leave other corners blank
first = spec_table.read_values([("run-a", CASES / "spec_table_first.csv")])
lines = spec_table.table_lines(rows, first)
check(cells_of(lines, "overlap") == ["overlap", "at least 10 %", "12", "8 (missed)", "35.5", "run-a", "schematic"],
      "a value under its minimum is marked missed, one above is not")
check(cells_of(lines, "reset_pulse")[1:5] == ["30 to 50 ps", "40", "53.5 (missed)", "31"],
      "a value over the maximum of a window is marked missed")
check(cells_of(lines, "violations")[1:] == ["at most 0 count", "0", "", "", "run-a", "routed logic"],
      "a row held at one corner leaves the others blank and names the flow")
check(cells_of(lines, "margin (stretch), wire_scale 2.0")[2:] == ["52.5", "no figure", "no figure", "run-a", "model"],
      "a stretch row at doubled wires reads its own places, and an empty value gives no figure")

# Let a later run replace an earlier one, in both orders
both = spec_table.table_lines(rows, spec_table.read_values([("run-a", CASES / "spec_table_first.csv"),
                                                            ("run-b", CASES / "spec_table_second.csv")]))
check(cells_of(both, "overlap")[2:6] == ["12", "11", "35.5", "run-a, run-b"], "the later run's value stands")
other = spec_table.table_lines(rows, spec_table.read_values([("run-b", CASES / "spec_table_second.csv"),
                                                             ("run-a", CASES / "spec_table_first.csv")]))
check(cells_of(other, "overlap")[2:6] == ["12", "8 (missed)", "35.5", "run-a"], "in the other order the first run's")

# Take a value only where its settings are the row's own
corners = spec_table.read_corners(CASES / "spec_table_limits.toml")
settings = spec_table.table_lines(rows, spec_table.read_values([("run-c", CASES / "spec_table_settings.csv")]), corners)
check(cells_of(settings, "overlap")[2:4] == ["20", "no figure"],
      "a plain row takes the corner's own wire scale and refuses doubled wires")
check(cells_of(settings, "margin (stretch), wire_scale 2.0")[2] == "no figure",
      "a doubled-wire row refuses a run at the corner's own wire scale")

# Refuse what cannot be read
fails("a value that is no number", spec_table.read_values, [("bad", CASES / "spec_table_garbled.csv")])
fails("an unknown corner", spec_table.read_values, [("bad", CASES / "spec_table_place.csv")])
fails("a missing values file", spec_table.read_values, [("none", CASES / "spec_table_none.csv")])
fails("missing limits", spec_table.read_rows, CASES / "spec_table_none.toml", CASES / "spec_table_config.toml")
fails("a run without a name", spec_table.parse_run, "values.csv")
fails("a setting that is no number", spec_table.read_values, [("bad", CASES / "spec_table_setting_garbled.csv")])
fails("a datasheet without markers", spec_table.replace_between_markers, "no table here\n", ["x"])

# Replace only what lies between the markers
text = f"head\n{spec_table.BEGIN_MARKER}\nold\n{spec_table.END_MARKER}\ntail\n"
new = spec_table.replace_between_markers(text, ["new"])
check(new == f"head\n{spec_table.BEGIN_MARKER}\n\nnew\n\n{spec_table.END_MARKER}\ntail\n", "markers and text around kept")

print(f"test_spec_table: {failures} failures", flush=True)
sys.exit(1 if failures else 0)
