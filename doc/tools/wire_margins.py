#!/usr/bin/env python3
# Doubled-wire margin table

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

TWIN_SUFFIX = "_wires2x"
BEGIN_MARKER = ".. wire-margins begin"
END_MARKER = ".. wire-margins end"

# The ring bench takes its frequency after this settling time (benches/src/bench.cpp)
RING_SETTLE_S = 1.5e-9

# The mismatch bench's charge-zero search stops within this phase, and below
# a pump code of 64 at the charge that it holds at 64 (benches/src/mismatch_bench.cpp)
MISMATCH_TOLERANCE_PS = 0.25
MISMATCH_TOLERANCE_CODE = 64

# values.csv carries six significant digits
PRINTED_DIGITS = 6


class MarginError(Exception):
    pass


def progress(text):
    print(f"wire_margins: {text}", flush=True)


# Limits

def load_limits(path):
    specs, corners = [], []
    seen = set()

    def read(file):
        file = Path(file)
        if not file.is_file():
            raise MarginError(f"no limits file {file}")
        if file.resolve() in seen:
            return
        seen.add(file.resolve())
        with open(file, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise MarginError(f"{file} cannot be read: {error}") from error
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included)
        specs.extend(data.get("spec", []))
        corners.extend(data.get("corner", []))

    read(path)
    if not corners:
        raise MarginError(f"{path} names no corner")
    return specs, {corner["name"]: corner for corner in corners}


def twin_pairs(specs):
    for spec in specs:
        if "name" not in spec or "figure" not in spec or "unit" not in spec:
            raise MarginError(f"a limits row lacks its name, figure or unit: {spec}")
    by_name = {spec["name"]: spec for spec in specs}
    pairs = []
    for twin in specs:
        if not twin["name"].endswith(TWIN_SUFFIX):
            continue
        base_name = twin["name"][: -len(TWIN_SUFFIX)]
        base = by_name.get(base_name)
        if base is None:
            raise MarginError(f"{twin['name']} has no twin row {base_name}")
        if twin.get("at", {}).get("wire_scale") != 2.0:
            raise MarginError(f"{twin['name']} is not run at wire_scale = 2.0")
        for key in ("figure", "min", "max", "unit"):
            if base.get(key) != twin.get(key):
                raise MarginError(f"{twin['name']} and {base_name} differ in {key}")
        if "min" not in base and "max" not in base:
            raise MarginError(f"{base_name} has no limit")
        pairs.append((base, twin))
    if not pairs:
        raise MarginError("the limits hold no wires2x row")
    return pairs


def where_of(corner, spec):
    settings = spec.get("at", {})
    return " ".join([corner] + [f"{key}={float(settings[key])!r}" for key in sorted(settings)])


def folder_of(where):
    return where.replace(" ", "_").replace("=", "_")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


# Values and reasons

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise MarginError(f"{path} lacks the column(s) {', '.join(sorted(missing))}")
        for line, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise MarginError(f"{path} line {line} has the wrong number of fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise MarginError(f"{path} line {line}: value '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise MarginError(f"{path} line {line}: value '{record['value']}' is not finite")
            values.setdefault((record["row"], record["where"]), []).append((value, record["unit"], record["netlist"]))
    return values


def read_reasons(path):
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no report {path}")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MarginError(f"{path} has no spec check: {error}") from error
    reasons = {}
    for item in spec.get("items", []):
        if item.get("status") == "fail" and item.get("text"):
            reasons[item["name"]] = item["text"]
    for note in spec.get("notes", []):
        found = re.match(r"stretch row (\S+), not measured: (.*)$", note)
        if found:
            reasons[found.group(1)] = found.group(2)

    # Drop the printed-name lists and log paths that the report adds to a reason
    for name, reason in reasons.items():
        reasons[name] = re.sub(r"; see \S+$", "", re.sub(r" \(only: [^)]*\)", "", reason))
    return reasons


def worst(spec, entries, name, where):
    for _, unit, _ in entries:
        if unit != spec["unit"]:
            raise MarginError(f"{name} at {where} is in {unit}, its limit in {spec['unit']}")
    return min(entries, key=lambda entry: margin(spec, entry[0]))


# Noise rules

def printed_resolution(value):
    if value == 0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(abs(value))) - (PRINTED_DIGITS - 1))


def read_trace(path, column):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise MarginError(f"{path} is empty")
    header = lines[0].split()
    if "time" not in header or column not in header:
        raise MarginError(f"{path} has no time or {column} column")
    time_index, value_index = header.index("time"), header.index(column)
    times, values = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            times.append(float(fields[time_index]))
            values.append(float(fields[value_index]))
        except (ValueError, IndexError):
            raise MarginError(f"{path} line {number} cannot be read") from None
    return times, values


def rising_edges(times, values, level, hysteresis):
    edges = []
    armed = values[0] - level < -hysteresis
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        if after < -hysteresis:
            armed = True
        if armed and before < 0 <= after:
            edges.append(times[i - 1] + (-before / (after - before)) * (times[i] - times[i - 1]))
            armed = False
    return edges


def cycle_spread(edges):
    """Mean frequency and the largest distance of one cycle's frequency from it, both in GHz."""
    mean = (len(edges) - 1) / (edges[-1] - edges[0]) * 1e-9
    cycles = [1e-9 / (later - earlier) for earlier, later in zip(edges, edges[1:])]
    return mean, max(abs(cycle - mean) for cycle in cycles)


def ring_tuning(folder):
    path = folder / "tuning.csv"
    if not path.is_file():
        raise MarginError(f"no ring tuning table {path}")
    bands = {}
    with open(path, newline="") as handle:
        for line, record in enumerate(csv.DictReader(handle), start=2):
            try:
                band, offset = int(record["band"]), int(record["offset"])
                control, frequency = float(record["control_offset_v"]), float(record["frequency_ghz"])
            except (KeyError, TypeError, ValueError):
                raise MarginError(f"{path} line {line} cannot be read") from None
            if control == 0:
                bands.setdefault(band, {})[offset] = frequency
    ends = []
    for band in sorted(bands):
        if len(bands[band]) != 2:
            raise MarginError(f"{path} holds {len(bands[band])} ends of band {band}")
        (low_offset, low), (high_offset, high) = sorted(bands[band].items())
        ends.append((band, low_offset, low, high_offset, high))
    if len(ends) < 2:
        raise MarginError(f"{path} holds fewer than two bands")
    return ends


def ring_run_spread(folder, band, offset, frequency, vdd):
    """Cycle spread of the oscillator run that gave this band end, found by its mean frequency."""
    pattern = re.compile(rf"osc_b{band}_o{offset}_g\d+(_short|_longer)?(_retry\d+)?$")
    spreads = []
    for run in sorted(folder.iterdir()):
        if not pattern.match(run.name) or not (run / "table.txt").is_file():
            continue
        times, values = read_trace(run / "table.txt", "v(p0)")
        edges = [edge for edge in rising_edges(times, values, vdd / 2, 0.1 * vdd) if edge >= RING_SETTLE_S]
        if len(edges) < 4:
            continue
        mean, spread = cycle_spread(edges)
        if abs(mean - frequency) <= printed_resolution(frequency):
            spreads.append(spread)
    if not spreads:
        raise MarginError(f"no run in {folder} gives band {band} offset {offset} at {frequency:g} GHz")
    return max(spreads)


def ring_frequency_noise(context, pick):
    noise = 0.0
    for folder, vdd, value in context["runs"]:
        candidates = [(band, low_offset, low) for band, low_offset, low, _, _ in ring_tuning(folder)] if pick == "low" \
            else [(band, high_offset, high) for band, _, _, high_offset, high in ring_tuning(folder)]
        band, offset, frequency = (min if pick == "low" else max)(candidates, key=lambda end: end[2])
        if abs(frequency - value) > 2 * printed_resolution(value):
            raise MarginError(f"{folder}/tuning.csv gives {frequency:g} GHz, values.csv {value:g}")
        noise = max(noise, ring_run_spread(folder, band, offset, frequency, vdd))
    return noise


def ring_overlap_noise(context):
    noise = 0.0
    for folder, vdd, value in context["runs"]:
        ends = ring_tuning(folder)

        # Find the pair of bands that sets the least overlap
        least = None
        for lower, upper in zip(ends, ends[1:]):
            top = min((lower[4], lower[0], lower[3]), (upper[4], upper[0], upper[3]))
            bottom = max((lower[2], lower[0], lower[1]), (upper[2], upper[0], upper[1]))
            narrower = min(lower, upper, key=lambda end: end[4] - end[2])
            overlap = 100 * (top[0] - bottom[0]) / (narrower[4] - narrower[2])
            if least is None or overlap < least[0]:
                least = (overlap, top, bottom, narrower)
        overlap, top, bottom, narrower = least
        width = narrower[4] - narrower[2]

        # Allow for the rounding of the four printed band ends
        rounding = (100 * (printed_resolution(top[0]) + printed_resolution(bottom[0])) +
                    overlap * (printed_resolution(narrower[2]) + printed_resolution(narrower[4]))) / width
        if abs(overlap - value) > rounding + printed_resolution(value):
            raise MarginError(f"{folder}/tuning.csv gives an overlap of {overlap:g} %, values.csv {value:g}")

        # Carry each end's cycle spread through to first order
        top_spread = ring_run_spread(folder, top[1], top[2], top[0], vdd)
        bottom_spread = ring_run_spread(folder, bottom[1], bottom[2], bottom[0], vdd)
        width_spread = ring_run_spread(folder, narrower[0], narrower[1], narrower[2], vdd) + \
            ring_run_spread(folder, narrower[0], narrower[3], narrower[4], vdd)
        noise = max(noise, 100 * (top_spread + bottom_spread) / width + overlap * width_spread / width)
    return noise


def logged_number(log, name, what):
    if not Path(log).is_file():
        raise MarginError(f"no {what} log {log}")
    found = re.findall(rf"^{name} = (\S+)$", Path(log).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MarginError(f"{log} prints {name} {len(found)} times")
    try:
        return float(found[0]), found[0]
    except ValueError:
        raise MarginError(f"{log}: {name} '{found[0]}' is not a number") from None


def settle_spread(log):
    spread, text = logged_number(log, "settle_spread_ps", "loop")
    if not math.isfinite(spread) or spread < 0:
        raise MarginError(f"{log}: settle_spread_ps '{text}' is no spread")
    return spread


def mismatch_tolerance(log):
    code, text = logged_number(log, "spe_worst_code", "mismatch")
    if not code >= 1:
        raise MarginError(f"{log}: spe_worst_code '{text}' is no pump code")
    return MISMATCH_TOLERANCE_PS * max(1.0, MISMATCH_TOLERANCE_CODE / code)


def mismatch_noise(context):
    return max(mismatch_tolerance(folder / "command.log") for folder, _, _ in context["runs"])


def loop_spread_noise(context):
    return max(settle_spread(folder / "command.log") for folder, _, _ in context["runs"])


NOISE_RULES = {
    "ring.f_low_ghz": ("cycle spread", lambda context: ring_frequency_noise(context, "low")),
    "ring.f_high_ghz": ("cycle spread", lambda context: ring_frequency_noise(context, "high")),
    "ring.overlap_min_pct": ("cycle spread", ring_overlap_noise),
    "loop.spe_ps": ("settling spread", loop_spread_noise),
    "loop.locked": ("exact", lambda context: 0.0),
    "mismatch.spe_max_ps": ("search tolerance", mismatch_noise),
}


def noise_of(figure, context, values):
    label, rule = NOISE_RULES.get(figure, ("printed", lambda context: 0.0))
    measured = rule(context)
    if label == "exact":
        return label, measured
    resolution = max(printed_resolution(value) for value in values)
    return ("printed", resolution) if resolution >= measured else (label, measured)


# Table

def margin_rows(run_dir, limits_path, values_path=None, report_path=None):
    run_dir = Path(run_dir)
    specs, corners = load_limits(limits_path)
    values = read_values(values_path or run_dir / "spec" / "values.csv")
    reasons = read_reasons(report_path or run_dir / "report.json")
    rows, netlists = [], set()
    for base, twin in twin_pairs(specs):
        progress(f"row {base['name']}")
        bench = base["figure"].split(".")[0]
        row_corners = base.get("corners", list(corners))
        found = {}
        for corner in row_corners:
            if corner not in corners:
                raise MarginError(f"{base['name']} names corner {corner}, which the limits lack")
            for spec in (base, twin):
                where = where_of(corner, spec)
                if (spec["name"], where) in values:
                    value, _, netlist = worst(spec, values[(spec["name"], where)], spec["name"], where)
                    found[(spec["name"], corner)] = (where, value)
                    netlists.add(netlist)

        # List a row with no figure at any corner as not run, with the run's reason
        missing = [spec for spec in (base, twin) if not any((spec["name"], corner) in found for corner in row_corners)]
        if missing:
            for spec in missing:
                if spec["name"] not in reasons:
                    raise MarginError(f"{spec['name']} has no figure in the run and no reason in its report")
            texts = {reasons[spec["name"]] for spec in missing}
            reason = texts.pop() if len(texts) == 1 else \
                "; ".join(f"{spec['name']}: {reasons[spec['name']]}" for spec in missing)
            rows.append({"spec": base, "not_run": reason})
            continue

        for corner in row_corners:
            for spec in (base, twin):
                if (spec["name"], corner) not in found:
                    raise MarginError(f"{spec['name']} has no figure at {corner}")
            (where_1x, value_1x), (where_2x, value_2x) = found[(base["name"], corner)], found[(twin["name"], corner)]
            vdd = corners[corner]["vdd"]
            context = {"runs": [(run_dir / "spec" / bench / folder_of(where), vdd, value)
                                for where, value in ((where_1x, value_1x), (where_2x, value_2x))]}
            label, noise = noise_of(base["figure"], context, (value_1x, value_2x))
            margin_1x, margin_2x = margin(base, value_1x), margin(base, value_2x)
            move = margin_2x - margin_1x
            rows.append({
                "spec": base, "corner": corner, "value_1x": value_1x, "value_2x": value_2x,
                "margin_1x": margin_1x, "margin_2x": margin_2x,
                "share_pct": 100 * move / margin_1x if margin_1x > 0 else None,
                "noise": noise, "noise_rule": label, "below_noise": abs(value_2x - value_1x) <= noise,
            })
    return rows, sorted(netlists)


def number(value):
    return f"{value:.6g}"


def move_text(row):
    if row["value_2x"] == row["value_1x"]:
        return "none"
    if row["share_pct"] is None:
        return "margin at 1x not positive"
    text = f"{row['share_pct']:+.2g} %"
    return text + ", below noise" if row["below_noise"] else text


def render(rows, netlists, run_name):
    lines = [
        BEGIN_MARKER,
        "",
        f"Generated by ``doc/tools/wire_margins.py`` from the {run_name} ({', '.join(netlists) or 'no figures'}).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["Row", "Corner", "Limit", "Wires 1x", "Wires 2x", "Margin 1x", "Margin 2x",
              "Move, share of margin 1x", "Noise (rule)"]
    table = [header]
    for row in rows:
        spec = row["spec"]
        name = f"{spec['name']} ({spec['unit']})"
        if "not_run" in row:
            table.append([name, "all", limit_text(spec), "not run", "not run", "", "", row["not_run"], ""])
            continue
        table.append([name, row["corner"], limit_text(spec), number(row["value_1x"]), number(row["value_2x"]),
                      number(row["margin_1x"]), number(row["margin_2x"]), move_text(row),
                      f"{row['noise']:.2g} ({row['noise_rule']})"])
    for cells in table:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    lines += ["", END_MARKER]
    return "\n".join(lines) + "\n"


def splice(document, part):
    text = Path(document).read_text() if Path(document).is_file() else None
    if text is None:
        raise MarginError(f"no document {document}")
    begin, end = text.find(BEGIN_MARKER), text.find(END_MARKER)
    if begin < 0 or end < begin or text.count(BEGIN_MARKER) != 1 or text.count(END_MARKER) != 1:
        raise MarginError(f"{document} lacks one pair of wire-margins markers")
    end = text.index("\n", end) + 1 if "\n" in text[end:] else len(text)
    Path(document).write_text(text[:begin] + part + text[end:])


def main():
    parser = argparse.ArgumentParser(description="Doubled-wire margins of a sign-off run")
    parser.add_argument("--run", required=True, help="the run's folder (build/signoff/pll)")
    parser.add_argument("--run-name", required=True, help="the run's short name for the document")
    parser.add_argument("--limits", default="signoff/pll.toml")
    parser.add_argument("--document", default="doc/datasheet.rst", help="RST file to write into, or - for stdout")
    arguments = parser.parse_args()
    if "/" in arguments.run_name:
        parser.error("name the run by a short name, not a path")
    try:
        progress(f"reading {arguments.limits} and the run")
        part = render(*margin_rows(arguments.run, arguments.limits), arguments.run_name)
        if arguments.document == "-":
            sys.stdout.write(part)
        else:
            splice(arguments.document, part)
            progress(f"wrote the table into {arguments.document}")
    except (MarginError, OSError) as error:
        print(f"wire_margins: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
