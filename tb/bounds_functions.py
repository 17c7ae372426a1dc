#!/usr/bin/env python3
"""Bound table as functions, for simulators without array parameters"""

import re
import sys

NAMES = {
    "BOUND_ICP16_MIN": "bound_icp16_min",
    "BOUND_ICP16_MAX": "bound_icp16_max",
    "BOUND_GAIN_MIN": "bound_gain_min",
    "BOUND_GAIN_MAX": "bound_gain_max",
}


def literal(token):
    # Accept 48, 8'd48, 8'h30 and 8'b110000
    match = re.fullmatch(r"(?:\d*'([dhb]))?([0-9a-fA-F_]+)", token)
    if not match:
        raise ValueError(f"unreadable value {token!r}")
    base = {"d": 10, "h": 16, "b": 2, None: 10}[match.group(1)]
    return int(match.group(2).replace("_", ""), base)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: bounds_functions.py pll_bounds.svh out.svh")
    text = re.sub(r"//[^\n]*", "", open(sys.argv[1]).read())
    lines = []
    for name, function in NAMES.items():
        match = re.search(r"localparam\s+logic\s*\[7:0\]\s*" + name + r"\s*\[4\]\s*\[4\]\s*=\s*'\{(.*?)\}\s*\}\s*;",
                          text, re.S)
        if not match:
            sys.exit(f"bounds_functions: {name} not found in {sys.argv[1]}")
        tokens = re.findall(r"\d+'[dhbDHB][0-9a-fA-F_]+|\d+", match.group(1))
        try:
            values = [literal(token.lower()) for token in tokens]
        except ValueError as error:
            sys.exit(f"bounds_functions: {name}: {error}")
        if len(values) != 16 or any(value > 255 for value in values):
            sys.exit(f"bounds_functions: {name} has {len(values)} values, expected 16 of 8 bits")
        lines.append(f"    function automatic logic [7:0] {function}(input int z, input int c);")
        lines.append("        case (4 * z + c)")
        for position, value in enumerate(values):
            lines.append(f"            {position}: return 8'd{value};")
        lines.append("            default: return 8'd0;")
        lines.append("        endcase")
        lines.append("    endfunction")

    # Pump scale at N = 8, 10, 12 and 14
    match = re.search(r"localparam\s+logic\s*\[7:0\]\s*PUMP_SCALE\s*\[4\]\s*=\s*'\{(.*?)\}\s*;", text, re.S)
    if not match:
        sys.exit(f"bounds_functions: PUMP_SCALE not found in {sys.argv[1]}")
    tokens = re.findall(r"\d+'[dhbDHB][0-9a-fA-F_]+|\d+", match.group(1))
    try:
        values = [literal(token.lower()) for token in tokens]
    except ValueError as error:
        sys.exit(f"bounds_functions: PUMP_SCALE: {error}")
    if len(values) != 4 or any(value < 1 or value > 255 for value in values):
        sys.exit(f"bounds_functions: PUMP_SCALE has {len(values)} values, expected 4 of 1 to 255")
    lines.append("    function automatic logic [7:0] pump_scale_reset(input int i);")
    lines.append("        case (i)")
    for position, value in enumerate(values):
        lines.append(f"            {position}: return 8'd{value};")
    lines.append("            default: return 8'd128;")
    lines.append("        endcase")
    lines.append("    endfunction")

    # First search step of icp16 and gain
    steps = []
    for name in ("SEARCH_STEP_ICP16", "SEARCH_STEP_GAIN"):
        match = re.search(r"localparam\s+logic\s*\[7:0\]\s*" + name + r"\s*=\s*([^;\s]+)\s*;", text)
        if not match:
            sys.exit(f"bounds_functions: {name} not found in {sys.argv[1]}")
        try:
            value = literal(match.group(1).lower())
        except ValueError as error:
            sys.exit(f"bounds_functions: {name}: {error}")
        if value < 1 or value > 64:
            sys.exit(f"bounds_functions: {name} is {value}, expected 1 to 64")
        steps.append(value)
    lines.append("    function automatic logic [7:0] search_step_reset(input int axis);")
    lines.append(f"        return axis == 0 ? 8'd{steps[0]} : 8'd{steps[1]};")
    lines.append("    endfunction")
    open(sys.argv[2], "w").write("\n".join(lines) + "\n")
    print(f"bounds_functions: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
