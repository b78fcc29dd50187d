#!/usr/bin/env python3
"""coilclk jitter budget"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402


def read_sources(path):
    """Offsets and each source's kind and spectrum from a table with a 'name:kind' header."""
    with open(path) as table:
        lines = table.read().splitlines()
    header = None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if header is None:
                header = text[1:].split()
            continue
        try:
            rows.append([float(word) for word in text.split()])
        except ValueError:
            raise ValueError(f"{path} line {number}: not all numbers") from None
    if header is None or len(header) < 2 or header[0] != "offset_hz":
        raise ValueError(f"{path}: the header must start with offset_hz")
    if not rows:
        raise ValueError(f"{path} holds no data rows")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: a row does not hold {len(header)} values")

    data = np.array(rows)
    sources = []
    for index, column in enumerate(header[1:], 1):
        name, _, kind = column.partition(":")
        if kind not in loop.NOISE_KINDS:
            raise ValueError(f"{path}: column '{column}' has no kind of {', '.join(loop.NOISE_KINDS)}")
        sources.append((name, kind, data[:, index]))
    return data[:, 0], sources


def budget(offsets, sources, loop_values, low, high, points_per_decade):
    """Output phase noise of each source on a fine grid, and its jitter."""
    decades = math.log10(high / low)
    grid = np.logspace(math.log10(low), math.log10(high), int(round(decades * points_per_decade)) + 1)
    carrier = loop_values["divide"] * loop_values["reference_hz"]
    result = []
    for name, kind, spectrum in sources:
        values = loop.log_interpolate(grid, offsets, spectrum)
        output = loop.output_phase_noise(kind, values, grid, **loop_values)
        result.append((name, output, loop.rms_jitter(grid, output, carrier)))
    return grid, result


def main(argv=None):
    parser = argparse.ArgumentParser(description="coilclk jitter budget (an estimate)")
    parser.add_argument("--table", required=True, help="sources against offset, header 'offset_hz name:kind ...'")
    parser.add_argument("--out", help="output phase noise by source against offset")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain, Hz/V")
    parser.add_argument("--icp", type=float, required=True, help="pump current, A")
    parser.add_argument("--divide", type=int, default=loop.DIVIDE, help="feedback divide ratio")
    parser.add_argument("--r", type=float, required=True, help="filter resistor, Ohm")
    parser.add_argument("--c1", type=float, required=True, help="filter series capacitor, F")
    parser.add_argument("--c2", type=float, required=True, help="total capacitance on vctrl, F")
    parser.add_argument("--reference", type=float, default=loop.REFERENCE_HZ, help="reference, Hz")
    parser.add_argument("--divider-delay", type=float, default=loop.DIVIDER_DELAY_S,
                        help="divider and PFD delay, s")
    parser.add_argument("--low", type=float, default=1e4, help="lowest offset of the integral, Hz")
    parser.add_argument("--high", type=float, default=1e8, help="highest offset of the integral, Hz")
    parser.add_argument("--points", type=int, default=100, help="grid points a decade")
    arguments = parser.parse_args(argv)

    loop_values = {
        "kvco": arguments.kvco, "icp": arguments.icp, "divide": arguments.divide,
        "resistance": arguments.r, "c1": arguments.c1, "c2": arguments.c2,
        "reference_hz": arguments.reference, "divider_delay": arguments.divider_delay,
    }
    try:
        for key in ("kvco", "icp", "resistance", "c1", "c2", "reference_hz"):
            if not loop_values[key] > 0:
                raise ValueError(f"{key} must be positive")
        if not 0 < arguments.low < arguments.high:
            raise ValueError("the integral needs 0 < low < high")
        offsets, sources = read_sources(arguments.table)
        grid, result = budget(offsets, sources, loop_values, arguments.low, arguments.high, arguments.points)
    except (OSError, ValueError) as error:
        print(f"noise_budget.py: {error}", file=sys.stderr)
        return 1

    # Sum the sources, which are independent
    total = sum(output for _, output, _ in result)
    carrier = arguments.divide * arguments.reference
    jitter = loop.rms_jitter(grid, total, carrier)
    print(f"jitter_rms_ps = {jitter * 1e12:.4g}")
    for name, _, source_jitter in result:
        print(f"jitter_{name}_fs = {source_jitter * 1e15:.4g}")
        print(f"jitter_share_{name}_pct = {100 * (source_jitter / jitter) ** 2:.4g}")
    for offset in (1e6, 1e7):
        if arguments.low <= offset <= arguments.high:
            level = loop.log_interpolate([offset], grid, total)[0]
            print(f"locked_phase_noise_{offset / 1e6:g}mhz_dbc = {10 * math.log10(level / 2):.4g}")

    # Write L(f) of each source and the total at the table's own offsets
    if arguments.out:
        inside = [f for f in offsets if arguments.low <= f <= arguments.high]
        names = [name for name, _, _ in result]
        with open(arguments.out, "w") as table:
            table.write("# offset_hz total_dbc " + " ".join(f"{name}_dbc" for name in names) + "\n")
            for offset in inside:
                levels = [loop.log_interpolate([offset], grid, total)[0]]
                levels += [loop.log_interpolate([offset], grid, output)[0] for _, output, _ in result]
                table.write(f"{offset:.6e} " + " ".join(f"{10 * math.log10(level / 2):.3f}" for level in levels)
                            + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
