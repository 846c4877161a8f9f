import math
import os
import shutil

import numpy as np
import pytest

from models import characterise, fitting
from models.fitting import FitError

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
UT = fitting.thermal_voltage(27)


# reading ngspice output

def test_read_real_and_complex_columns(tmp_path):
    path = tmp_path / "real.txt"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n 2 5 2 6\n")
    scale, (first, second) = fitting.read_columns(str(path), 2)
    assert list(scale) == [0, 1, 2] and list(first) == [1, 3, 5] and list(second) == [2, 4, 6]
    path = tmp_path / "complex.txt"
    path.write_text(" 10 1 -1\n 100 2 -2\n")
    frequency, (value,) = fitting.read_columns(str(path), 1, complex_values=True)
    assert value[1] == 2 - 2j and frequency[0] == 10


def test_garbled_output_fails():
    with pytest.raises(FitError, match="not numeric"):
        fitting.read_columns(os.path.join(CASES, "ngspice_garbled.txt"), 2)


def test_empty_or_missing_output_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(FitError):
        fitting.read_columns(str(empty), 1)
    with pytest.raises(FitError, match="missing"):
        fitting.read_columns(str(tmp_path / "absent.txt"), 1)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 0 1 0 2\n 1 3\n")
    with pytest.raises(FitError, match="columns"):
        fitting.read_columns(str(path), 2)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_ngspice_error_fails(tmp_path):
    corner = characterise.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path),
                                  "SIGNOFF_HEADER": "unused", "SIGNOFF_NETLIST": "unused",
                                  "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    with open(os.path.join(CASES, "ngspice_error.sp")) as handle:
        text = handle.read()
    with pytest.raises(FitError):
        characterise.run_deck(corner, "broken", text, ["broken.txt"])


def test_incomplete_environment_fails():
    with pytest.raises(FitError, match="environment"):
        characterise.Corner({"SIGNOFF_CORNER": "tt"})


# device laws

def test_pass_law_recovered():
    truth = {"pass_is": 2e-3, "pass_vt": 0.8, "pass_n": 1.8, "pass_theta": 1.0, "pass_lambda": 0.5,
             "pass_dibl": 0.05}
    law = [truth[key] for key in ("pass_is", "pass_vt", "pass_n", "pass_theta", "pass_lambda", "pass_dibl")]
    vsg, vsd = np.meshgrid(np.linspace(0.4, 1.4, 41), [0.1, 0.3, 0.6])
    current = fitting.pass_current(vsg.ravel(), vsd.ravel(), *law, UT)
    params, rms = fitting.fit_pass(vsg.ravel(), vsd.ravel(), current, UT)
    assert rms < 0.01
    assert abs(params["pass_vt"] - 0.8) < 0.02
    assert abs(params["pass_n"] / 1.8 - 1) < 0.03
    # the fitted law must predict the current, also where it was not doubled
    check = fitting.pass_current(1.0, 0.6, *[params[key] for key in truth], UT)
    assert abs(check / fitting.pass_current(1.0, 0.6, *law, UT) - 1) < 0.02


def test_pass_current_direction():
    law = (2e-3, 0.8, 1.8, 1.0, 0.5, 0.05)
    forward = fitting.pass_current(1.0, 0.3, *law, UT)
    assert forward > 0
    assert fitting.pass_current(1.0, -0.3, *law, UT) < 0
    assert fitting.pass_current(1.1, 0.3, *law, UT) > 1.5 * forward


def test_m1_law_recovered():
    overdrive = np.linspace(-0.3, 0.15, 60)
    vsd = 0.9 + overdrive
    current = fitting.mos_current((overdrive + 0.3) / 1.5, 0.0, vsd, 2e-7, UT)
    (specific, threshold, slope), rms = fitting.fit_mos("m1", overdrive, 0.0, vsd, current, UT,
                                                        thresholds=(-0.3, 0.0, 0.3), floor=1e-9)
    assert rms < 0.01
    assert abs(threshold + 0.3) < 0.01
    assert abs(slope - 1.5) < 0.05
    assert abs(specific / 2e-7 - 1) < 0.1


def test_nmos_law_recovered_and_fixed_slope():
    gate = np.linspace(0.6, 1.6, 50)
    current = fitting.mos_current((gate - 0.55) / 1.4, 0.3, 0.9, 5e-5, UT)
    (_, threshold, slope), _ = fitting.fit_mos("m2", gate, 0.3, 0.9, current, UT)
    assert abs(threshold - 0.55) < 0.01 and abs(slope - 1.4) < 0.05
    (_, threshold, slope), _ = fitting.fit_mos("m2", gate, 0.3, 0.9, current, UT, slope=1.4)
    assert slope == 1.4 and abs(threshold - 0.55) < 0.01


def test_mos_fit_misses_its_bound_on_a_wrong_law():
    gate = np.linspace(0.6, 1.6, 50)
    current = 1e-6 * np.exp(-((gate - 1.1) / 0.1) ** 2) + 1e-7
    with pytest.raises(FitError, match="m2"):
        fitting.fit_mos("m2", gate, 0.3, 0.9, current, UT)


def test_diode_with_sink_recovered():
    vsg_of = lambda total: 0.9 + 1.2 * UT * 2 * np.log(np.exp(np.sqrt(total / 1e-7)) - 1)
    extra = np.linspace(0, 10e-6, 50)
    vsg = vsg_of(2e-7 + extra)
    sink, specific, threshold, slope, rms = fitting.fit_diode_with_sink(vsg, extra, UT)
    assert abs(sink / 2e-7 - 1) < 0.05
    assert abs(threshold - 0.9) < 0.01 and abs(slope - 1.2) < 0.03
    # a sink above every extra current is refused
    with pytest.raises(FitError, match="diode"):
        fitting.fit_diode_with_sink(vsg_of(20e-6 + extra), extra, UT)


def test_mirror_ratio_recovered():
    reference = np.geomspace(0.5e-6, 10e-6, 40)
    ratio, rms = fitting.fit_mirror("m4", 7.9 * reference * (1 + 0.01 * np.sin(reference * 1e6)), reference, 8)
    assert abs(ratio / 7.9 - 1) < 0.005 and rms < 0.01


def test_mirror_fails_on_a_wrong_count_or_swapped_currents():
    reference = np.geomspace(0.5e-6, 10e-6, 40)
    with pytest.raises(FitError, match="ratio"):
        fitting.fit_mirror("m4", 16 * reference, reference, 8)
    with pytest.raises(FitError, match="ratio"):
        fitting.fit_mirror("m4", reference, 8 * reference, 8)
    # an output that does not follow its reference
    with pytest.raises(FitError, match="residual"):
        fitting.fit_mirror("m4", 8 * reference + 20e-6, reference, 8)


def test_mirror_needs_positive_currents():
    reference = np.geomspace(0.5e-6, 10e-6, 40)
    for output in (np.array([]), -8 * reference, np.full(40, np.nan), 8 * reference[:20]):
        with pytest.raises(FitError, match="m4"):
            fitting.fit_mirror("m4", output, reference, 8)


def hold_node(frequency, to_ground, to_supply, conductance=16e-6):
    """ibp_err's voltage with 1 A drawn from it, and with 1 V on vin, for a diode node."""
    s = 2j * np.pi * frequency
    admittance = conductance + s * (to_ground + to_supply)
    return -1 / admittance, (conductance + s * to_supply) / admittance


def test_node_capacitance_split_recovered():
    frequency = np.logspace(6, 7, 6)
    to_ground, to_supply = fitting.node_capacitance("ibp_err", frequency, *hold_node(frequency, 3e-12, 1.2e-12))
    assert abs(to_ground / 3e-12 - 1) < 1e-6 and abs(to_supply / 1.2e-12 - 1) < 1e-6
    to_ground, to_supply = fitting.node_capacitance("ibp_err", frequency, *hold_node(frequency, 1.2e-12, 3e-12))
    assert abs(to_ground / 1.2e-12 - 1) < 1e-6 and abs(to_supply / 3e-12 - 1) < 1e-6


def test_node_capacitance_fails_on_an_injected_current_or_missing_points():
    frequency = np.logspace(6, 7, 6)
    drawn, coupled = hold_node(frequency, 3e-12, 1.2e-12)
    with pytest.raises(FitError, match="ibp_err"):
        fitting.node_capacitance("ibp_err", frequency, -drawn, coupled)
    with pytest.raises(FitError, match="ibp_err"):
        fitting.node_capacitance("ibp_err", frequency, drawn, -coupled)
    with pytest.raises(FitError, match="no AC points"):
        fitting.node_capacitance("ibp_err", frequency, drawn[:3], coupled)
    with pytest.raises(FitError, match="no AC points"):
        fitting.node_capacitance("ibp_err", frequency[:0], drawn[:0], coupled[:0])


def pass_gate(frequency, to_vin, to_drain):
    """The pass gate's voltage, held through 1 GH, with 1 A drawn from it and with 1 V on the drain."""
    s = 2j * np.pi * frequency
    admittance = 1 / (s * 1e9) + s * (to_vin + to_drain)
    return -1 / admittance, s * to_drain / admittance


def test_pass_gate_split_takes_the_gate_charge_against_the_drain():
    frequency = np.logspace(5, 6, 3)
    for to_vin, to_drain in ((5.6e-12, 0.26e-12), (0.26e-12, 5.6e-12)):
        split = fitting.node_capacitance("pass gate", frequency, *pass_gate(frequency, to_vin, to_drain))
        assert split == pytest.approx((to_vin, to_drain), rel=1e-3)
    drawn, coupled = pass_gate(frequency, 5.6e-12, 0.26e-12)
    for garbled in ((drawn, -coupled), (coupled, drawn), (drawn, np.full(3, np.nan))):
        with pytest.raises(FitError, match="pass gate"):
            fitting.node_capacitance("pass gate", frequency, *garbled)


def test_mirror_widths_from_the_cells():
    assert characterise.cells_width("err", "XM4_") == 64 and characterise.cells_width("err", "XDP ") == 8
    assert characterise.cells_width("err", "XMS ") / characterise.cells_width("pass", "xpass0") == pytest.approx(0.6)


def test_cell_width_fails_on_a_missing_device_or_width(tmp_path, monkeypatch):
    with pytest.raises(FitError, match="XMX"):
        characterise.cells_width("err", "XMX ")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "err.spice").write_text("XMS vg vg pullup vin sky130_fd_pr__pfet_01v8 l=0.18 nf=120\n")
    monkeypatch.setattr(characterise, "ROOT", str(tmp_path))
    with pytest.raises(FitError, match="XMS"):
        characterise.cells_width("err", "XMS ")


def test_knee_recovered_with_and_without_amplitude():
    voltage = np.linspace(0.01, 0.5, 50)
    knee, rms = fitting.fit_knee(voltage, 40e-6 * (1 - np.exp(-voltage / 0.08)))
    assert abs(knee - 0.08) < 0.002 and rms < 1e-3
    knee, _ = fitting.fit_knee(voltage, 1 - np.exp(-voltage / 0.1), amplitude=1.0)
    assert abs(knee - 0.1) < 0.002
    # a held amplitude that is twice too high can't be met
    with pytest.raises(FitError, match="knee"):
        fitting.fit_knee(voltage, 0.5 * (1 - np.exp(-voltage / 0.1)), amplitude=1.0)


# boost paths

def test_boost_transfer_recovered():
    vd = np.linspace(-0.05, 0.25, 121)
    current = fitting.boost_transfer(vd, 50e-6, 2.0, 0.03)
    params, rms = fitting.fit_boost(vd, current)
    assert rms < 1e-3
    assert abs(params["limit"] / 50e-6 - 1) < 0.02
    assert abs(params["ratio"] - 2.0) < 0.1
    assert abs(params["slope"] - 0.03) < 0.002


def test_boost_is_off_at_rest_and_rises_with_input():
    rest = fitting.boost_transfer(0.0, 50e-6, 2.0, 0.03)
    assert rest < 1e-3 * 50e-6
    assert fitting.boost_transfer(0.1, 50e-6, 2.0, 0.03) > 0.5 * 50e-6
    assert fitting.boost_transfer(-0.1, 50e-6, 2.0, 0.03) < rest


def test_dead_band_widens_with_mirror_ratio():
    narrow = fitting.dead_band(1.0, 0.03)
    wide = fitting.dead_band(2.0, 0.03)
    assert wide > narrow > 0
    assert abs(fitting.boost_transfer(wide, 1.0, 2.0, 0.03) - 0.1) < 1e-6
    # a tenth of the limit needs 3 logistic - 2 = 0.1, so the input is slope ln(0.7 / 0.3)
    assert abs(wide / (0.03 * math.log(0.7 / 0.3)) - 1) < 0.01


def test_lag_time_constant_rising_and_falling():
    time = np.linspace(0, 1e-6, 2001)
    rising = np.where(time > 100e-9, 1 - np.exp(-(time - 100e-9) / 20e-9), 0)
    assert abs(fitting.lag_time_constant(time, rising, 100e-9) / 20e-9 - 1) < 0.02
    falling = 3 - 2 * rising
    assert abs(fitting.lag_time_constant(time, falling, 100e-9) / 20e-9 - 1) < 0.02
    slower = np.where(time > 100e-9, 1 - np.exp(-(time - 100e-9) / 40e-9), 0)
    assert fitting.lag_time_constant(time, slower, 100e-9) > 1.9 * 20e-9


def test_lag_without_response_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(FitError):
        fitting.lag_time_constant(time, np.zeros(100), 100e-9)


OTA_B = {"c_hp_b": 4e-12, "c_node_b": 0.1e-12, "r_hp_b": 1e6, "g_cm_b": 2e-6, "c_cm_b": 1e-30,
         "c_kick_ota": 0.8e-12, "kick_ota_c": 0.1e-12, "kick_ota_g": 1e-5, "ota_b_ratio": 2.0,
         "ota_b_slope": 0.05, "ota_b_offset": 0.0}


def ota_b_share(time, vout, gain, tau):
    pair, kick = fitting.ota_inputs(time, vout, OTA_B)
    return fitting.lag(time, fitting.ota_b_drive(pair, OTA_B) + gain * kick, tau)


def test_kick_speeds_ota_b_and_a_rise_does_not_fire_it():
    time = np.arange(0, 1e-6, 0.5e-9)
    fall = 1.2 - 0.1 * np.clip((time - 100e-9) / 50e-9, 0, 1)
    plain, kicked = ota_b_share(time, fall, 0.0, 20e-9), ota_b_share(time, fall, 10.0, 20e-9)
    assert plain.max() > 0.1
    assert kicked[time < 200e-9].max() > plain[time < 200e-9].max()
    assert ota_b_share(time, 2.4 - fall, 10.0, 20e-9).max() < 0.01


def test_ota_b_fit_recovers_kick_gain_and_lag_or_holds_the_lag():
    time = np.arange(0, 1e-6, 0.5e-9)
    fall = 1.2 - 0.1 * np.clip((time - 100e-9) / 50e-9, 0, 1)
    pair, kick = fitting.ota_inputs(time, fall, OTA_B)
    drive, measured = fitting.ota_b_drive(pair, OTA_B), ota_b_share(time, fall, 5.0, 25e-9)
    gain, tau, rms = fitting.fit_lag("ota_b", time, drive, measured, 50e-9, kick=kick)
    assert rms < 1e-3
    assert abs(gain / 5.0 - 1) < 0.02 and abs(tau / 25e-9 - 1) < 0.02
    gain, tau, rms = fitting.fit_lag("ota_b", time, drive, measured, 25e-9, kick=kick, hold_tau=True)
    assert tau == 25e-9 and abs(gain / 5.0 - 1) < 0.02
    # a lag held at twice its value, or a kick of the wrong sign, misses the bound
    for held, sign in ((50e-9, 1), (25e-9, -1)):
        with pytest.raises(FitError, match="ota_b"):
            fitting.fit_lag("ota_b", time, drive, measured, held, kick=sign * kick, hold_tau=True, bound=0.03)


def test_ota_t_drive_at_rest_is_the_dc_transfer():
    pair = np.linspace(-0.05, 0.25, 31)
    right = 1 / (1 + np.exp(-pair / 0.05))
    for line in (0.5, 1.0, 3.0):
        drive = fitting.ota_t_drive(pair, line, line * (1 - right), 1.5, 0.05, 0.5)
        assert drive == pytest.approx(line * (2.5 * right - 1.5), abs=1e-12)


def test_ota_t_fires_on_a_kicked_tail_against_the_held_mirror():
    # 11:4 mirror with two pull units against four tail units: ratio (2.75 - 0.5) / 1.5 = 1.5
    assert fitting.ota_t_drive(0.0, 1.0, 0.5, 1.5, 0.05, 0.5) == pytest.approx(-0.25)
    assert fitting.ota_t_drive(0.0, 3.0, 0.5, 1.5, 0.05, 0.5) == pytest.approx((3.0 - 1.375) / 1.5)
    # without the pull units the same kick drives less, and a falling line never fires
    assert fitting.ota_t_drive(0.0, 3.0, 0.5, 1.5, 0.05, 0.0) == pytest.approx(0.75)
    assert fitting.ota_t_drive(0.0, 0.5, 0.5, 1.5, 0.05, 0.5) < -0.25


def test_lag_recovered_and_fails_on_bad_input():
    time = np.arange(0, 1e-6, 0.5e-9)
    drive = np.where(time > 100e-9, 0.8, -0.2)
    measured = fitting.lag(time, drive, 35e-9)
    gain, tau, rms = fitting.fit_lag("ota_t", time, drive, measured, 100e-9)
    assert gain == 0 and abs(tau / 35e-9 - 1) < 0.02 and rms < 1e-3
    assert fitting.lag(time, drive, 70e-9)[time < 140e-9].max() < 0.7 * measured[time < 140e-9].max()
    for garbled in (2 * measured, -measured, np.full(time.size, np.nan)):
        with pytest.raises(FitError, match="ota_t"):
            fitting.fit_lag("ota_t", time, drive, garbled, 100e-9)


def test_diode_conductance_is_the_slope_of_the_law():
    vsg = np.array([0.4, 0.7, 1.0])
    law = (0.5e-6, 0.65, 1.3)
    current = lambda v: law[0] * fitting.ekv((v - law[1]) / law[2] / UT)
    slope = (current(vsg + 1e-6) - current(vsg - 1e-6)) / 2e-6
    assert fitting.diode_conductance(*law, vsg, UT) == pytest.approx(slope, rel=1e-4)
    # weak inversion: I / (n UT)
    assert fitting.diode_conductance(*law, 0.4, UT) == pytest.approx(current(0.4) / (1.3 * UT), rel=0.02)


def test_common_gate_pinch_off_recovered_from_its_source():
    kick = np.linspace(0.0, 0.3, 60)
    current = fitting.mos_current(0.25, kick, 1.2, 5e-6, UT)
    (specific, threshold, slope), rms = fitting.fit_mos("xcg", 0.0, kick, 1.2, current, UT,
                                                        thresholds=(-0.4, -0.2, 0.0), slope=1.0)
    assert rms < 0.01 and slope == 1.0
    assert abs(-threshold - 0.25) < 0.005 and abs(specific / 5e-6 - 1) < 0.05
    # a current that rises with the source is no common-gate device
    with pytest.raises(FitError, match="xcg"):
        fitting.fit_mos("xcg", 0.0, kick, 1.2, current[::-1], UT, thresholds=(-0.4, -0.2, 0.0), slope=1.0)


# small-signal fits

def test_single_pole_recovered():
    frequency = np.logspace(1, 6, 51)
    gain = 4000 / (1 + 2j * np.pi * frequency * 4e-4)
    dc_gain, high, tau, error = fitting.fit_first_order("lvgc gain", frequency, gain, h_inf=0.0, relative=True)
    assert abs(dc_gain / 4000 - 1) < 1e-3 and abs(tau / 4e-4 - 1) < 1e-3 and high == 0.0
    # a second pole can't be met by one
    with pytest.raises(FitError, match="lvgc gain"):
        fitting.fit_first_order("lvgc gain", frequency, gain / (1 + 2j * np.pi * frequency * 2e-4), h_inf=0.0,
                                relative=True, bound=0.1)


def test_step_response_recovered_either_way():
    frequency = np.logspace(1, 6, 51)
    s = 2j * np.pi * frequency
    for h0, h_inf in ((0.86, 1.0), (1.0, 0.2)):
        response = (h0 + h_inf * s * 4e-4) / (1 + s * 4e-4)
        fit_h0, fit_inf, tau, _ = fitting.fit_first_order("lvgc supply", frequency, response)
        assert abs(fit_h0 - h0) < 1e-3 and abs(fit_inf - h_inf) < 1e-3 and abs(tau / 4e-4 - 1) < 1e-2


def test_high_pass_recovered():
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    low, high, tau, _ = fitting.fit_first_order("kick_ota", frequency, s * 2e-7 / (1 + s * 2.2e-7), h0=0.0)
    assert low == 0.0 and abs(high * tau / 2e-7 - 1) < 1e-3 and abs(tau / 2.2e-7 - 1) < 1e-3
    # a low-pass is no high-pass
    with pytest.raises(FitError, match="kick_ota"):
        fitting.fit_first_order("kick_ota", frequency, 1 / (1 + s * 2.2e-7), h0=0.0)


def test_coupler_recovered():
    frequency = np.logspace(3, 8, 51)
    hp, cm = fitting.coupler_response(frequency, 4e-12, 1e6, 0.1e-12, 2e-6, 0.05e-12)
    params, error = fitting.fit_coupler(frequency, hp, cm, 4e-12, 1e6)
    assert error < 1e-3
    assert abs(params["g_cm"] / 2e-6 - 1) < 0.02
    assert abs(params["c_node"] / 0.1e-12 - 1) < 0.1


def test_capacitance_from_admittance():
    frequency = np.array([1e6, 1e7])
    assert abs(fitting.capacitance(frequency, 1e-5 + 2j * np.pi * frequency * 3e-12) / 3e-12 - 1) < 1e-9


# figures from waveforms

def dip_waveform(first, second):
    time = np.linspace(0, 20e-6, 4001)
    vout = 1.2 - first * np.exp(-((time - 15.1e-6) / 20e-9) ** 2) - second * np.exp(-((time - 16e-6) / 20e-9) ** 2)
    return time, vout


def test_undershoot_takes_the_deeper_dip_in_either_order():
    for first, second in ((0.03, 0.05), (0.05, 0.03)):
        time, vout = dip_waveform(first, second)
        assert abs(fitting.undershoot(time, vout, 14.99e-6, 15e-6, 20e-6) - 0.05) < 1e-3


def test_undershoot_needs_its_window():
    time, vout = dip_waveform(0.03, 0.05)
    with pytest.raises(FitError):
        fitting.undershoot(time[:100], vout[:100], 14.99e-6, 15e-6, 20e-6)


def release_waveform(first, second, dip=0.0):
    """1.2 V at light load, 1.18 V at 20 mA from 15.2 to 80 us, then two peaks and a dip after
    the release."""
    time = np.linspace(0, 85e-6, 17001)
    loaded = (time > 15.2e-6) & (time < 80e-6)
    vout = 1.2 - 0.02 * loaded
    for height, centre in ((first, 80.5e-6), (second, 82e-6), (-dip, 83e-6)):
        vout = vout + height * np.exp(-((time - centre) / 0.2e-6) ** 2)
    return time, vout


def test_overshoot_takes_the_higher_peak_in_either_order():
    for first, second in ((0.3, 0.2), (0.2, 0.3)):
        time, vout = release_waveform(first, second)
        # measured from the loaded level, 1.18 V, not from the light-load level
        assert abs(fitting.overshoot(time, vout, 79.99e-6, 80e-6, 85e-6) - 0.32) < 1e-3


def test_overshoot_reads_peaks_not_dips():
    time, vout = release_waveform(0.05, 0.0, dip=0.1)
    assert abs(fitting.overshoot(time, vout, 79.99e-6, 80e-6, 85e-6) - 0.07) < 1e-3
    assert abs(fitting.undershoot(time, vout, 79.99e-6, 80e-6, 85e-6) - 0.08) < 1e-3


def test_overshoot_needs_its_window_and_finite_samples():
    time, vout = release_waveform(0.3, 0.2)
    with pytest.raises(FitError, match="span"):
        fitting.overshoot(time[time < 82e-6], vout[time < 82e-6], 79.99e-6, 80e-6, 85e-6)
    vout[time > 81e-6] = np.nan
    with pytest.raises(FitError, match="finite"):
        fitting.overshoot(time, vout, 79.99e-6, 80e-6, 85e-6)


def test_peak_move_keeps_the_larger_side_and_its_sign():
    time = np.linspace(0, 100e-6, 10001)
    for up, down in ((0.02, 0.05), (0.05, 0.02)):
        vout = (1.2 + up * np.exp(-((time - 30e-6) / 1e-6) ** 2)
                - down * np.exp(-((time - 40e-6) / 1e-6) ** 2))
        move = fitting.peak_move(time, vout, 19.99e-6, 20e-6, 55e-6)
        assert abs(abs(move) - max(up, down)) < 1e-4
        assert (move > 0) == (up > down)


def test_rejection_and_interpolation():
    frequency = np.logspace(2, 7, 101)
    vout = 10 ** (-40 / 20) * (1 + 1j * frequency / 1e5)
    rejection = fitting.rejection_db(frequency, vout, np.ones_like(vout))
    assert abs(fitting.at_frequency(frequency, rejection, 100) - 40) < 0.01
    assert abs(fitting.at_frequency(frequency, rejection, 1e7) - 0) < 0.1
    with pytest.raises(FitError):
        fitting.at_frequency(frequency, rejection, 1e8)


def test_error_pct_and_bad_reference():
    assert fitting.error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert fitting.error_pct(120.0, 100.0) == pytest.approx(20.0)
    with pytest.raises(FitError):
        fitting.error_pct(80.0, 0.0)


# decks

def test_schedule_round_trip():
    schedule = fitting.Schedule({"va": 0.0, "vb": 1.0})
    schedule.add("first", "va", 0.0, 1.0)
    schedule.add("second", "vb", 2.0, 3.0, together={"va": (5.0, 6.0)})
    time = np.linspace(0, schedule.stop_time(), 20001)
    pwl_a = [float(word) for word in schedule.pwl("va")[4:-1].split()]
    wave_a = np.interp(time, pwl_a[0::2], pwl_a[1::2])
    swept, seen = schedule.window("first", time, wave_a)
    assert np.allclose(swept, seen, atol=1e-3)
    swept, seen = schedule.window("second", time, wave_a)
    assert np.allclose(seen, swept + 3.0, atol=1e-3)
    with pytest.raises(FitError):
        schedule.window("third", time, wave_a)


def test_window_at_another_windows_points():
    schedule = fitting.Schedule({"vx": 0.0})
    schedule.add("sink", "vx", 0.0, 0.5)
    schedule.add("boost", "vx", 0.0, 0.5)
    period = schedule.settle + schedule.ramp
    # fewer time points in the second window, and a vector that doubles the swept value there
    time = np.concatenate([np.linspace(0, period, 3001), np.linspace(period, 2 * period, 1201)[1:]])
    pwl = [float(word) for word in schedule.pwl("vx")[4:-1].split()]
    wave = np.interp(time, pwl[0::2], pwl[1::2])
    vector = np.where(time > period, 2 * wave, wave)
    x, first = schedule.window("sink", time, vector)
    (second,) = schedule.window_at("boost", x, time, vector)
    assert len(second) == len(x) != len(schedule.window("boost", time, vector)[0])
    assert np.allclose(second, 2 * x, atol=1e-3) and np.allclose(first, x, atol=1e-3)
    with pytest.raises(FitError):
        schedule.window_at("boost", x + 1.0, time, vector)


def test_open_regulator_drops_and_joins():
    body = characterise.open_regulator(drop=("xpass", "xcomp"))
    assert not any(line.startswith(("xpass", "xcomp")) for line in body)
    assert any(line.startswith("xerr") for line in body)
    assert all(" vss" not in f" {line} " for line in body)
    assert any(" vg " in f" {line} " for line in body)


@pytest.mark.parametrize("name, load", [
    ("hi", "iload vout 0 pwl(0 0.1m 15u 0.1m 15.2u 20m 80u 20m 80.2u 0.1m)"),
    ("sl", "iload vout 0 pwl(0 0.01m 20u 0.01m 20.2u 0.5m 25u 0.5m 25.2u 0.01m)")])
def test_step_lines_follow_the_step_bench(name, load):
    lines = characterise.step_lines(characterise.STEPS[name])
    assert any(line.startswith("xdut") for line in lines)
    assert [line for line in lines if line.startswith("iload")] == [load]
    assert not any(line.startswith(("vmark2", "xcopy", "+")) for line in lines)


def test_sleep_step_windows_are_those_of_step_sl():
    step = characterise.STEPS["sl"]
    with open(os.path.join(characterise.ROOT, "benches", step.deck)) as handle:
        text = handle.read()
    assert "meas tran vb1 find v(vout) at=19.99u" in text and "meas tran vm1 min v(vout) from=20u to=25u" in text
    assert (step.start, step.end) == (20e-6, 25e-6)
    assert any(line.startswith("xdut vin vout vref range range") for line in characterise.step_lines(step))


@pytest.mark.parametrize("name, edits", [
    ("hi", (("80u 20m 80.2u 0.1m)", "85u 20m 85.2u 0.1m)"), ("80.2u 0.1m)", "80.2u 0.15m)"),
            ("15u 0.1m 15.2u 20m", "20u 0.1m 20.2u 20m"))),
    ("sl", (("25u 0.5m 25.2u 0.01m", "30u 0.5m 30.2u 0.01m"), ("20.2u 0.5m", "20.2u 1m")))])
def test_step_lines_fail_when_the_bench_moves_its_edges(tmp_path, name, edits):
    step = characterise.STEPS[name]
    with open(os.path.join(characterise.ROOT, "benches", step.deck)) as handle:
        text = handle.read()
    for old, new in edits + (("iload vout", "* iload vout"),):
        assert old in text
        moved = tmp_path / "step.sp"
        moved.write_text(text.replace(old, new))
        with pytest.raises(FitError, match="load"):
            characterise.step_lines(step, str(moved))


def test_range_levels():
    corner = characterise.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": "unused", "SIGNOFF_HEADER": "unused",
                                  "SIGNOFF_NETLIST": "unused", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    levels = {name: {line.split()[0]: float(line.split()[-1]) for line in characterise.supplies(corner, name)}
              for name in ("hi", "lo", "sl")}
    assert [levels[name]["vawake"] for name in ("hi", "lo", "sl")] == [1.8, 1.8, 0.0]
    assert [levels[name][pin] for name in ("hi", "lo", "sl") for pin in ("vbias_hi", "ven3")] == [1.8, 1.8, 0, 0, 0, 0]
    with pytest.raises(KeyError):
        characterise.supplies(corner, "sleep")


def test_records_table_keeps_rows_in_order():
    from models import records
    text = records.table(["corner", "figure"], [["tt", "1.0"], ["slow_cold", "2.0"]])
    lines = text.splitlines()
    assert lines[0] == "| corner | figure |" and lines[1] == "|---|---|"
    assert lines[2] == "| tt | 1.0 |" and lines[3] == "| slow_cold | 2.0 |"
