#!/usr/bin/env python3
# Specification table for the datasheet

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

BEGIN_MARKER = ".. spec-table begin"
END_MARKER = ".. spec-table end"
CORNERS = ("tt", "ss", "ff")

# Benches whose figures come from the model, the RTL or the routed logic
SOURCE_OF_BENCH = {"model": "model", "logic": "RTL", "flow": "routed logic"}


class TableError(Exception):
    pass


def read_corners(limits_path):
    """Each corner's own settings, the ones a run may name without changing the corner."""
    try:
        with open(limits_path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {limits_path}: {error}")
    corners = {}
    for corner in data.get("corner", []):
        own = {"vdd": corner.get("vdd"), "temp": corner.get("temp")}
        own.update(corner.get("params", {}))
        corners[corner["name"]] = own
    return corners


def read_rows(limits_path, config_path):
    rows = []
    for path in (limits_path, config_path):
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}")
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec or ("min" not in spec and "max" not in spec):
                raise TableError(f"{path}: a row lacks its name, figure or limit")
            rows.append(spec)
    if not rows:
        raise TableError("no rows in the limits")
    return rows


def read_values(runs):
    """Values by (row, corner), each with the name of its run; a later run replaces an earlier one."""
    values = {}
    for name, path in runs:
        try:
            with open(path, newline="") as handle:
                reader = csv.DictReader(handle)
                if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                    raise TableError(f"{path}: no row, where and value columns")
                for line in reader:
                    where = (line["where"] or "").split()
                    if not where or where[0] not in CORNERS:
                        raise TableError(f"{path}: unknown place '{line['where']}' for {line['row']}")
                    text = (line["value"] or "").strip()
                    if not text:
                        continue
                    try:
                        value = float(text)
                    except ValueError:
                        raise TableError(f"{path}: value '{text}' of {line['row']} is not a number")
                    if math.isnan(value):
                        raise TableError(f"{path}: value of {line['row']} is not a number")
                    settings = {}
                    for item in where[1:]:
                        key, separator, number = item.partition("=")
                        try:
                            settings[key] = float(number)
                        except ValueError:
                            separator = ""
                        if not separator:
                            raise TableError(f"{path}: setting '{item}' of {line['row']} is not NAME=NUMBER")
                    values.setdefault((line["row"], where[0]), []).append((value, name, settings))
        except OSError as error:
            raise TableError(f"cannot read {path}: {error}")
    return values


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def value_text(row, value):
    text = f"{value:.4g}"
    return text if meets(row, value) else f"{text} (missed)"


def matching(row, corner, found, corners):
    """The last value whose settings are the row's own at that corner, or None."""
    own = dict(corners.get(corner, {}))
    own.update(row.get("at", {}))
    chosen = None
    for value, name, settings in found or []:
        if all(key in own and own[key] is not None and abs(own[key] - number) < 1e-9
               for key, number in settings.items()) and all(key in settings for key in row.get("at", {})):
            chosen = (value, name)
    return chosen


def table_lines(rows, values, corners=None):
    corners = corners if corners is not None else {}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Run", "     - From"]
    for row in rows:
        held = row.get("corners", list(CORNERS))
        cells, runs = [], []
        for corner in CORNERS:
            found = matching(row, corner, values.get((row["name"], corner)), corners)
            if corner not in held:
                cells.append("")
            elif found is None:
                cells.append("no figure")
            else:
                cells.append(value_text(row, found[0]))
                if found[1] not in runs:
                    runs.append(found[1])
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        at = row.get("at", {})
        if at:
            name += ", " + ", ".join(f"{key} {value}" for key, value in sorted(at.items()))
        bench = row["figure"].split(".")[0]
        lines += [f"   * - {name}", f"     - {limit_text(row)}"]
        lines += [f"     - {cell}" for cell in cells]
        lines += [f"     - {', '.join(runs)}", f"     - {SOURCE_OF_BENCH.get(bench, 'schematic')}"]
    return lines


def replace_between_markers(text, lines):
    begin, end = text.find(BEGIN_MARKER), text.find(END_MARKER)
    if begin < 0 or end < begin:
        raise TableError(f"the datasheet has no '{BEGIN_MARKER}' ... '{END_MARKER}' pair")
    head = text[: text.index("\n", begin) + 1]
    return head + "\n" + "\n".join(lines) + "\n\n" + text[end:]


def parse_run(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise TableError(f"a run is NAME=values.csv, not '{text}'")
    return name, Path(path)


def main():
    parser = argparse.ArgumentParser(description="Writes the datasheet's specification table from sign-off values.")
    parser.add_argument("--limits", default="signoff/pll.limits.toml")
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("runs", nargs="+", help="NAME=spec/values.csv, later runs replacing earlier ones")
    arguments = parser.parse_args()
    try:
        rows = read_rows(arguments.limits, arguments.config)
        runs = [parse_run(run) for run in arguments.runs]
        print(f"spec_table: {len(rows)} rows from {len(runs)} runs", flush=True)
        values = read_values(runs)
        path = Path(arguments.datasheet)
        text = replace_between_markers(path.read_text(), table_lines(rows, values, read_corners(arguments.limits)))
        path.write_text(text)
        print(f"spec_table: wrote {path}", flush=True)
    except (TableError, OSError) as error:
        print(f"spec_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
