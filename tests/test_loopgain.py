import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from benches import loopgain

HERE = os.path.dirname(__file__)


def two_pole(frequency, gain, pole1_hz, pole2_hz, sign=1.0):
    s = 2j * np.pi * np.asarray(frequency)
    return sign * gain / ((1 + s / (2 * np.pi * pole1_hz)) * (1 + s / (2 * np.pi * pole2_hz)))


def analytic_margin(gain, pole1_hz, pole2_hz):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], gain, pole1_hz, pole2_hz)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1_hz) + math.atan(low / pole2_hz)), low


FREQUENCY = np.logspace(0, 9, 361)


def test_two_pole_margin_known_answer():
    # 80 dB, poles at 100 Hz and 1 MHz: 51.8 degrees at 786 kHz
    pm, fc, gm = loopgain.margins(FREQUENCY, two_pole(FREQUENCY, 1e4, 100, 1e6))
    expected_pm, expected_fc = analytic_margin(1e4, 100, 1e6)
    assert abs(pm - expected_pm) < 0.3
    assert abs(fc / expected_fc - 1) < 0.02
    assert 50 < pm < 54
    assert gm is None


def test_factor_of_two_in_gain_moves_the_margin():
    pm1, fc1, _ = loopgain.margins(FREQUENCY, two_pole(FREQUENCY, 1e4, 100, 1e6))
    pm2, fc2, _ = loopgain.margins(FREQUENCY, two_pole(FREQUENCY, 2e4, 100, 1e6))
    assert pm1 - pm2 > 8
    assert fc2 / fc1 > 1.3


def test_three_poles_give_a_gain_margin():
    loop = two_pole(FREQUENCY, 1e3, 1e3, 1e5) / (1 + 2j * np.pi * FREQUENCY / 3e5)
    pm, fc, gm = loopgain.margins(FREQUENCY, loop)
    # phase -180 where atan(f/1e3)+atan(f/1e5)+atan(f/3e5) = 180: near 1.74e5 Hz
    f180 = FREQUENCY[np.argmin(np.abs(np.degrees(np.unwrap(np.angle(loop))) + 180))]
    expected_gm = -20 * math.log10(abs(loop[np.argmin(np.abs(FREQUENCY - f180))]))
    assert gm is not None and abs(gm - expected_gm) < 0.5
    assert pm < 30


def test_swapped_sign_is_refused():
    with pytest.raises(loopgain.MeasureError):
        loopgain.margins(FREQUENCY, two_pole(FREQUENCY, 1e4, 100, 1e6, sign=-1.0))


def test_no_crossing_is_refused():
    with pytest.raises(loopgain.MeasureError):
        loopgain.margins(FREQUENCY, two_pole(FREQUENCY, 0.5, 100, 1e6))
    with pytest.raises(loopgain.MeasureError):
        loopgain.margins(FREQUENCY[:100], two_pole(FREQUENCY[:100], 1e4, 100, 1e6))


def test_tian_formula_against_an_admittance_network():
    # VCCS g from y into x, admittances at x, y and across the cut: T = g / (Yx + Yy)
    s = 2j * np.pi * FREQUENCY
    g, yx, yy, ybridge = 2e-3, 1 / 5e3 + s * 1e-12, 1 / 20e3 + s * 3e-12, 1e-5 + s * 0.5e-12
    loops = []
    for k in range(len(FREQUENCY)):
        def solve(voltage, current):
            matrix = np.array([[-1, 1, 0], [yx[k] + ybridge[k], g - ybridge[k], 1], [-ybridge[k], yy[k] + ybridge[k], -1]], complex)
            return np.linalg.solve(matrix, np.array([voltage, current, 0], complex))
        vx1, vy1, _ = solve(1, 0)
        _, _, ip2 = solve(0, 1)
        loops.append(loopgain.tian_return_ratio(vx1, vy1, ip2))
    assert np.allclose(loops, g / (yx + yy), rtol=1e-9)


def test_worst_case_in_both_orders():
    first = {"hi_0ua": (50.0, 1e5, 12.0), "lo_0ua": (70.0, 2e5, 9.0)}
    second = {"lo_0ua": (70.0, 2e5, 9.0), "hi_0ua": (50.0, 1e5, 12.0)}
    assert loopgain.worst(first) == ("hi_0ua", 9.0)
    assert loopgain.worst(second) == ("hi_0ua", 9.0)
    third = {"hi_0ua": (70.0, 1e5, None), "lo_0ua": (50.0, 2e5, 20.0)}
    assert loopgain.worst(third) == ("lo_0ua", 20.0)



def test_ngspice_probe_end_to_end(tmp_path):
    shutil.copy(os.path.join(HERE, "cases", "tian_twopole.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "tian_twopole.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, loop = loopgain.read_case(str(tmp_path), "case")
    ra, ca, rxy, cx = 1e6, 1.5915e-9, 1e4, 15.915e-12
    s = 2j * np.pi * frequency
    expected = 1e-3 * ra / (1 + s * ra * ca) * 1e-3 * rxy / (1 + s * rxy * cx)
    assert np.allclose(loop, expected, rtol=1e-3)
    pm, fc, _ = loopgain.margins(frequency, loop)
    expected_pm, expected_fc = analytic_margin(1e4, 1 / (2 * np.pi * ra * ca), 1 / (2 * np.pi * rxy * cx))
    assert abs(pm - expected_pm) < 0.5 and abs(fc / expected_fc - 1) < 0.02


def write_case(directory, name, frequency, columns_v, columns_i):
    np.savetxt(os.path.join(directory, f"{name}.v.txt"), columns_v)
    np.savetxt(os.path.join(directory, f"{name}.i.txt"), columns_i)


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(loopgain.MeasureError):
        loopgain.read_case(str(tmp_path), "hi_0ua")
    frequency = np.logspace(0, 6, 20)
    ones = np.ones_like(frequency)
    good_v = np.column_stack([frequency, ones, 0 * ones, frequency, ones, 0 * ones])
    write_case(tmp_path, "short", frequency, good_v[:, :4], np.column_stack([frequency, ones, 0 * ones]))
    with pytest.raises(loopgain.MeasureError):
        loopgain.read_case(str(tmp_path), "short")
    (tmp_path / "text.v.txt").write_text("1 2 3 4 5 six\n" * 20)
    (tmp_path / "text.i.txt").write_text("1 2 3\n" * 20)
    with pytest.raises(loopgain.MeasureError):
        loopgain.read_case(str(tmp_path), "text")
    write_case(tmp_path, "grid", frequency, good_v, np.column_stack([frequency * 2, ones, 0 * ones]))
    with pytest.raises(loopgain.MeasureError):
        loopgain.read_case(str(tmp_path), "grid")
    with pytest.raises(loopgain.MeasureError):
        loopgain.main(str(tmp_path), cases=("hi_0ua",))


def test_light_loads_join_the_high_range_in_order():
    plain, light = loopgain.cases(), loopgain.cases(light=True)
    assert plain == loopgain.CASES
    high = [case for case in light if case.startswith("hi_")]
    assert high == ["hi_0ua", "hi_100ua", "hi_150ua", "hi_200ua", "hi_250ua", "hi_300ua", "hi_400ua",
                    "hi_500ua", "hi_700ua", "hi_1000ua", "hi_5000ua", "hi_20000ua"]
    assert [case for case in light if not case.startswith("hi_")] == [case for case in plain if not case.startswith("hi_")]


def test_missing_light_load_fails(tmp_path):
    loop = two_pole(FREQUENCY, 1e4, 100, 1e6)
    ones = np.ones_like(FREQUENCY)
    # voltage injection gives T_v = loop; the current goes almost all into x, as into a gate
    v_columns = np.column_stack([FREQUENCY, -loop.real, -loop.imag, FREQUENCY, ones, 0 * ones])
    i_columns = np.column_stack([FREQUENCY, -1e-6 * ones, 0 * ones])
    for case in loopgain.cases():
        write_case(tmp_path, case, FREQUENCY, v_columns, i_columns)
    loopgain.main(str(tmp_path), cases=loopgain.cases())
    with pytest.raises(loopgain.MeasureError, match="hi_150ua"):
        loopgain.main(str(tmp_path), cases=loopgain.cases(light=True))
