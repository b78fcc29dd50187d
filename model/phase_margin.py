#!/usr/bin/env python3
"""Phase margin and crossover at fitted loop points"""

import argparse
import math
import sys

import loop

COLUMNS = ["band", "vctrl_v", "kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f", "delay_s", "reference_hz"]


def read_points(path):
    """Rows of the points file as dicts, with every value checked."""
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path} line {number}: {len(fields)} values, {len(COLUMNS)} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path} line {number}: not all numbers") from None
            point = dict(zip(COLUMNS, values))
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path} line {number}: a value is not finite")
            if point["band"] < 0 or point["band"] != int(point["band"]):
                raise ValueError(f"{path} line {number}: band {point['band']} is not a band number")
            for name in COLUMNS[2:]:
                if not point[name] > 0:
                    raise ValueError(f"{path} line {number}: {name} is {point[name]}, not positive")
            points.append(point)
    if not points:
        raise ValueError(f"{path} holds no points")
    return points


def margins(points, divide):
    """Phase margin in degrees and crossover in Hz at each point."""
    results = []
    for point in points:
        margin, crossover = loop.phase_margin(
            point["kvco_hz_per_v"], point["icp_a"], divide, point["r_ohm"], point["c1_f"], point["c2_f"],
            reference_hz=point["reference_hz"], divider_delay=point["delay_s"])
        results.append((point, margin, crossover))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="coilclk phase margin at fitted loop points")
    parser.add_argument("points", help="band, vctrl, Kvco, Icp, R, C1, C2, divider and PFD delay, reference a line")
    parser.add_argument("output", help="band, vctrl, phase margin in degrees and crossover in Hz a line")
    parser.add_argument("--divide", type=int, default=loop.DIVIDE, help="feedback divide ratio")
    arguments = parser.parse_args(argv)

    try:
        results = margins(read_points(arguments.points), arguments.divide)
    except (OSError, ValueError) as error:
        print(f"phase_margin.py: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w") as handle:
        handle.write("# band vctrl_v phase_margin_deg crossover_hz\n")
        for point, margin, crossover in results:
            handle.write(f"{int(point['band'])} {point['vctrl_v']:.6f} {margin:.6f} {crossover:.6e}\n")
    print(f"phase_margin.py: {len(results)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
