#!/usr/bin/env python3
"""coilclk loop equations"""

import argparse
import math
import numbers
import sys

import numpy as np

REFERENCE_HZ = 200e6
DIVIDE = 32
DIVIDER_DELAY_S = 0.5e-9
CROSSOVER_HZ = 6e6
ZERO_RATIO = 5.0
POLE_RATIO = 8.0


def filter_impedance(s, resistance, c1, c2):
    """Impedance of R in series with C1, all in parallel with C2."""
    series_branch = resistance + 1.0 / (s * c1)
    shunt = 1.0 / (s * c2)
    return series_branch * shunt / (series_branch + shunt)


def loop_delay(reference_hz=REFERENCE_HZ, divider_delay=DIVIDER_DELAY_S):
    """Half a reference period of sampling plus the divider and PFD delay."""
    return 0.5 / reference_hz + divider_delay


def check_loop(kvco, icp, divide, resistance, c1, c2, reference_hz, divider_delay):
    """Raise ValueError unless every loop value is a finite number of the right sign."""
    values = {"kvco": kvco, "icp": icp, "divide": divide, "resistance": resistance,
              "c1": c1, "c2": c2, "reference_hz": reference_hz}
    for name, value in values.items():
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} is {value!r}, not a positive number")
    if not (isinstance(divider_delay, numbers.Real) and math.isfinite(divider_delay) and divider_delay >= 0):
        raise ValueError(f"divider_delay is {divider_delay!r}, not a delay")


def open_loop_gain(frequency, kvco, icp, divide, resistance, c1, c2,
                   reference_hz=REFERENCE_HZ, divider_delay=DIVIDER_DELAY_S):
    """G(s) with the phase detector at Icp/(2 pi) A/rad and the VCO at 2 pi Kvco rad/s/V."""
    check_loop(kvco, icp, divide, resistance, c1, c2, reference_hz, divider_delay)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    detector = icp / (2 * math.pi)
    oscillator = 2 * math.pi * kvco / s
    delay = np.exp(-s * loop_delay(reference_hz, divider_delay))
    return detector * filter_impedance(s, resistance, c1, c2) * oscillator * delay / divide


def crossover(kvco, icp, divide, resistance, c1, c2, **delays):
    """Frequency where |G| falls through 1, found by bisection on a log scale."""
    def excess(frequency):
        gain = open_loop_gain(frequency, kvco, icp, divide, resistance, c1, c2, **delays)
        return abs(gain) - 1.0

    low, high = 1e3, 1e10
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("no unity-gain crossing between 1 kHz and 10 GHz")

    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def open_loop_phase(frequency, resistance, c1, c2, reference_hz=REFERENCE_HZ,
                    divider_delay=DIVIDER_DELAY_S):
    """Phase of G in radians, summed from its terms so that it never wraps.

    The pump into the filter and the oscillator are two integrators (-pi), the filter adds its
    zero at 1/(R C1) and its pole at 1/(R C1 C2/(C1 + C2)), and the loop delay lags by omega T.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    series = c1 * c2 / (c1 + c2)
    return (-math.pi + np.arctan(omega * resistance * c1) - np.arctan(omega * resistance * series)
            - omega * loop_delay(reference_hz, divider_delay))


def phase_margin(kvco, icp, divide, resistance, c1, c2, **delays):
    """Phase margin in degrees at the crossover."""
    frequency = crossover(kvco, icp, divide, resistance, c1, c2, **delays)
    gain = open_loop_gain(frequency, kvco, icp, divide, resistance, c1, c2, **delays)
    phase = float(open_loop_phase(frequency, resistance, c1, c2, **delays))

    # Check the summed phase against the gain's own angle, which is known only modulo 2 pi
    difference = math.remainder(phase - float(np.angle(gain)), 2 * math.pi)
    if abs(difference) > 1e-6:
        raise ValueError(f"the phase from its terms is {math.degrees(difference):.3g} degrees off G")

    margin = 180.0 + math.degrees(phase)
    if not -180.0 <= margin <= 180.0:
        raise ValueError(f"phase margin {margin:.1f} degrees at {frequency / 1e6:.4g} MHz lies outside -180 to 180")
    return margin, frequency


def closed_loop_bandwidth(kvco, icp, divide, resistance, c1, c2, **delays):
    """-3 dB frequency of G/(1+G) relative to its low-frequency value of 1."""
    frequency = np.logspace(3, 10, 14001)
    gain = open_loop_gain(frequency, kvco, icp, divide, resistance, c1, c2, **delays)
    transfer = np.abs(gain / (1 + gain))
    below = np.nonzero(transfer < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("closed loop does not fall 3 dB below 10 GHz")

    # Interpolate between the last point above and the first below
    index = below[0]
    f_a, f_b = math.log(frequency[index - 1]), math.log(frequency[index])
    t_a, t_b = transfer[index - 1], transfer[index]
    target = 1 / math.sqrt(2)
    return math.exp(f_a + (target - t_a) * (f_b - f_a) / (t_b - t_a))


def design_filter(kvco, icp, divide=DIVIDE, crossover_hz=CROSSOVER_HZ,
                  zero_ratio=ZERO_RATIO, pole_ratio=POLE_RATIO):
    """R, C1 and C2 for the crossover, with the zero at fc/zero_ratio and the pole at pole_ratio*fc."""
    omega_c = 2 * math.pi * crossover_hz
    omega_z = omega_c / zero_ratio
    omega_p = omega_c * pole_ratio

    # Size the total capacitance for |G| = 1 at the crossover
    magnitude = math.sqrt(1 + (omega_c / omega_z) ** 2) / math.sqrt(1 + (omega_c / omega_p) ** 2)
    total = icp * kvco / (divide * omega_c ** 2) * magnitude

    # Split it so that C1/C2 = wp/wz - 1
    c2 = total * omega_z / omega_p
    c1 = total - c2
    resistance = 1 / (omega_z * c1)
    return resistance, c1, c2


def closed_loop(frequency, kvco, icp, divide, resistance, c1, c2, **delays):
    """G/(1+G) and 1/(1+G) at the given frequencies."""
    gain = open_loop_gain(frequency, kvco, icp, divide, resistance, c1, c2, **delays)
    return gain / (1 + gain), 1 / (1 + gain)


NOISE_KINDS = ("phase", "current", "time")


def output_phase_noise(kind, spectrum, frequency, kvco, icp, divide, resistance, c1, c2,
                       reference_hz=REFERENCE_HZ, divider_delay=DIVIDER_DELAY_S):
    """One-sided output phase noise in rad^2/Hz of one source.

    phase: the free-running oscillator's phase noise, through 1/(1+G).
    current: a noise current into vctrl in A^2/Hz, through (2 pi N / Icp) G/(1+G).
    time: a timing noise at the PFD inputs in s^2/Hz, through 2 pi N f_ref G/(1+G).
    """
    if kind not in NOISE_KINDS:
        raise ValueError(f"unknown noise kind '{kind}'")
    spectrum = np.asarray(spectrum, dtype=float)
    if np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError(f"{kind} spectrum holds negative or non-finite values")
    tracking, error = closed_loop(frequency, kvco, icp, divide, resistance, c1, c2,
                                  reference_hz=reference_hz, divider_delay=divider_delay)
    if kind == "phase":
        return spectrum * np.abs(error) ** 2
    if kind == "current":
        return spectrum * (2 * math.pi * divide / icp) ** 2 * np.abs(tracking) ** 2
    return spectrum * (2 * math.pi * divide * reference_hz) ** 2 * np.abs(tracking) ** 2


def log_interpolate(frequency, points, values):
    """Values at the frequencies, interpolated on log scales between the given points."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.diff(points) <= 0):
        raise ValueError("points must rise")
    if np.any(values <= 0):
        raise ValueError("values must be positive for log interpolation")
    if frequency.min() < points[0] * (1 - 1e-9) or frequency.max() > points[-1] * (1 + 1e-9):
        raise ValueError("frequencies outside the points")
    return np.exp(np.interp(np.log(frequency), np.log(points), np.log(values)))


def integrate_power_law(frequency, values):
    """Integral of values over frequency, each interval taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("integration needs at least two rising frequencies")
    if np.any(values <= 0):
        raise ValueError("integration needs positive values")
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(values[1:] / values[:-1]) / np.log(ratio)
    start = values[:-1] * frequency[:-1]
    near = np.abs(slope + 1) < 1e-9
    power = np.where(near, 1.0, slope + 1)
    pieces = np.where(near, start * np.log(ratio), start / power * (ratio ** power - 1))
    return float(np.sum(pieces))


def rms_jitter(frequency, phase_noise, carrier_hz):
    """rms jitter in s of a one-sided phase noise integrated over the given frequencies."""
    return math.sqrt(integrate_power_law(frequency, phase_noise)) / (2 * math.pi * carrier_hz)


def report(kvco, icp, divide, resistance, c1, c2, **delays):
    """Lines of the loop figures for given values."""
    margin, fc = phase_margin(kvco, icp, divide, resistance, c1, c2, **delays)
    bandwidth = closed_loop_bandwidth(kvco, icp, divide, resistance, c1, c2, **delays)
    series = c1 * c2 / (c1 + c2)
    return [
        f"kvco_mhz_per_v = {kvco / 1e6:.4g}",
        f"icp_ua = {icp * 1e6:.4g}",
        f"divide = {divide}",
        f"r_kohm = {resistance / 1e3:.4g}",
        f"c1_pf = {c1 * 1e12:.4g}",
        f"c2_pf = {c2 * 1e12:.4g}",
        f"zero_mhz = {1 / (2 * math.pi * resistance * c1) / 1e6:.4g}",
        f"pole_mhz = {1 / (2 * math.pi * resistance * series) / 1e6:.4g}",
        f"loop_delay_ns = {loop_delay(**delays) * 1e9:.4g}",
        f"crossover_mhz = {fc / 1e6:.4g}",
        f"phase_margin_deg = {margin:.4g}",
        f"closed_loop_bandwidth_mhz = {bandwidth / 1e6:.4g}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="coilclk loop figures")
    parser.add_argument("--kvco", type=float, default=250e6, help="oscillator gain, Hz/V")
    parser.add_argument("--icp", type=float, default=400e-6, help="pump current, A")
    parser.add_argument("--divide", type=int, default=DIVIDE, help="feedback divide ratio")
    parser.add_argument("--r", type=float, help="filter resistor, Ohm")
    parser.add_argument("--c1", type=float, help="filter series capacitor, F")
    parser.add_argument("--c2", type=float, help="total capacitance on vctrl, F")
    parser.add_argument("--reference", type=float, default=REFERENCE_HZ, help="reference, Hz")
    parser.add_argument("--divider-delay", type=float, default=DIVIDER_DELAY_S,
                        help="divider and PFD delay, s")
    parser.add_argument("--design", action="store_true",
                        help="size R, C1 and C2 for a 6 MHz crossover instead of taking them")
    arguments = parser.parse_args(argv)

    # Take the filter from the command line or size it
    given = [arguments.r, arguments.c1, arguments.c2]
    if arguments.design or all(value is None for value in given):
        resistance, c1, c2 = design_filter(arguments.kvco, arguments.icp, arguments.divide)
        print("filter = designed")
    elif any(value is None for value in given):
        parser.error("give all of --r, --c1 and --c2, or none")
    else:
        resistance, c1, c2 = given
        print("filter = given")

    delays = {"reference_hz": arguments.reference, "divider_delay": arguments.divider_delay}
    try:
        lines = report(arguments.kvco, arguments.icp, arguments.divide, resistance, c1, c2, **delays)
    except ValueError as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
