#!/usr/bin/env python3
"""Loop gain by Tian's method and its margins, from the probe data that the loop decks write.

Each loop deck breaks one loop with a probe (Vprobe from the driven side x to the sensing side y,
v(y) - v(x) = vac, and Iprobe into x) and runs two AC analyses per load: voltage injection
(writes CASE.v.txt with v(x), v(y)) and current injection (writes CASE.i.txt with i(Vprobe)).
The return ratio follows from Middlebrook's double injection, which Tian's probe makes exact.
"""
import math
import os
import sys

import numpy as np

HIGH_LOADS_UA = (0, 100, 1000, 5000, 20000)
LOW_LOADS_UA = (0, 50, 1000, 5000)
SLEEP_LOADS_UA = (0, 5, 50, 500)
# loop_cg's least margin in the high range lies between these loads
HIGH_LIGHT_LOADS_UA = (150, 200, 250, 300, 400, 500, 700)


def cases(light=False):
    high = sorted(HIGH_LOADS_UA + (HIGH_LIGHT_LOADS_UA if light else ()))
    return (tuple(f"hi_{load}ua" for load in high) + tuple(f"lo_{load}ua" for load in LOW_LOADS_UA)
            + tuple(f"sl_{load}ua" for load in SLEEP_LOADS_UA))


CASES = cases()


class MeasureError(Exception):
    pass


def read_rows(path, width):
    """The rows of a wrdata file, each of `width` numbers."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not numeric: {line.strip()[:60]}")
            if len(values) != width:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
            rows.append(values)
    return rows


def read_complex_columns(path, count):
    """Read a wrdata file of `count` complex vectors: rows of (f, re, im) repeated per vector."""
    rows = read_rows(path, 3 * count)
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    frequency = data[:, 0]
    for k in range(1, count):
        if not np.allclose(data[:, 3 * k], frequency, rtol=1e-9):
            raise MeasureError(f"{path}: frequency columns differ")
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    if not np.all(np.isfinite(np.array(vectors))):
        raise MeasureError(f"{path}: non-finite values")
    return frequency, vectors


def tian_return_ratio(vx1, vy1, ip2):
    """Return ratio from voltage injection (vx1, vy1) and current injection (ip2, x to y).

    T_v = -v(x)/v(y) with the voltage source alone, T_i = i_x/i_y with a unit current into x,
    and T = (T_v T_i - 1) / (T_v + T_i + 2).
    """
    tv = -vx1 / vy1
    ti = (1.0 - ip2) / ip2
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def read_case(directory, case):
    frequency, (vx1, vy1) = read_complex_columns(os.path.join(directory, f"{case}.v.txt"), 2)
    frequency_i, (iprobe,) = read_complex_columns(os.path.join(directory, f"{case}.i.txt"), 1)
    if len(frequency_i) != len(frequency) or not np.allclose(frequency_i, frequency, rtol=1e-9):
        raise MeasureError(f"{case}: the two injections have different frequency points")
    # i(Vprobe) flows from y through the probe to x, so the x-to-y current is its negative
    return frequency, tian_return_ratio(vx1, vy1, -iprobe)


def _interpolate_log(f_low, f_high, y_low, y_high, target):
    share = (target - y_low) / (y_high - y_low)
    return math.exp(math.log(f_low) + share * (math.log(f_high) - math.log(f_low)))


def margins(frequency, loop):
    """Phase margin (deg), crossover (Hz) and gain margin (dB or None) of a return ratio.

    The loop must be negative feedback at the lowest frequency (phase within 90 degrees of 0),
    have gain above 1 there and below 1 at the highest frequency. Every unity crossing and every
    -180 degree crossing is judged, and the worst of each is returned.
    """
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency points missing or not rising")
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop phase {phase[0]:.0f} deg at {frequency[0]:.3g} Hz: not negative feedback")
    if magnitude_db[0] <= 0:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    if magnitude_db[-1] >= 0:
        raise MeasureError("loop gain still above 1 at the highest frequency")

    phase_margins = []
    for k in range(len(frequency) - 1):
        if (magnitude_db[k] > 0) != (magnitude_db[k + 1] > 0):
            f_cross = _interpolate_log(frequency[k], frequency[k + 1], magnitude_db[k], magnitude_db[k + 1], 0.0)
            share = (math.log(f_cross) - math.log(frequency[k])) / (math.log(frequency[k + 1]) - math.log(frequency[k]))
            phase_cross = phase[k] + share * (phase[k + 1] - phase[k])
            phase_margins.append((180.0 + phase_cross, f_cross))
    pm_deg, f_cross_hz = min(phase_margins)

    gain_margins = []
    shifted = phase + 180.0
    for k in range(len(frequency) - 1):
        if (shifted[k] > 0) != (shifted[k + 1] > 0):
            f_180 = _interpolate_log(frequency[k], frequency[k + 1], shifted[k], shifted[k + 1], 0.0)
            share = (math.log(f_180) - math.log(frequency[k])) / (math.log(frequency[k + 1]) - math.log(frequency[k]))
            gain_margins.append(-(magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k])))
    gm_db = min(gain_margins) if gain_margins else None
    return pm_deg, f_cross_hz, gm_db


def worst(results):
    """The case with the least phase margin, and the least gain margin over cases that have one."""
    if not results:
        raise MeasureError("no cases")
    worst_case = min(results, key=lambda case: results[case][0])
    gains = [results[case][2] for case in results if results[case][2] is not None]
    return worst_case, (min(gains) if gains else None)


def main(directory, cases=CASES):
    results = {case: margins(*read_case(directory, case)) for case in cases}
    for case, (pm_deg, f_cross_hz, gm_db) in results.items():
        print(f"pm_{case}_deg = {pm_deg:.2f}")
        print(f"fc_{case}_khz = {f_cross_hz / 1e3:.2f}")
    worst_case, gm_min_db = worst(results)
    pm_deg, f_cross_hz, _ = results[worst_case]
    print(f"pm_min_deg = {pm_deg:.2f}")
    print(f"f_cross_khz = {f_cross_hz / 1e3:.2f}")
    print(f"worst case: {worst_case}")
    if gm_min_db is None:
        print("no -180 degree crossing below the top of the sweep at any load: gain margin not printed")
    else:
        print(f"gm_min_db = {gm_min_db:.2f}")


if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if word != "--light-loads"]
    try:
        main(os.environ.get("SIGNOFF_DIR") or arguments[0], cases=cases("--light-loads" in sys.argv[1:]))
    except (MeasureError, IndexError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
