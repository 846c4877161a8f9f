#!/usr/bin/env python3
"""Characterise the succor blocks at one corner, fit the model, and compare its load step with
the transistors'. Run by signoff as the command bench `model`."""
import collections
import math
import os
import re
import subprocess
import sys

try:
    import numpy as np
    import scipy  # noqa: F401
except ImportError as missing:
    sys.exit(f"model: Python module {missing.name} is missing; the fits need numpy and scipy")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from models import fitting  # noqa: E402
from models.fitting import FitError  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "succor.osdi")
SOURCE = os.path.join(ROOT, "models", "succor.va")
# Each range's pass segments, awake and bias_hi (en1..en3) levels over VDD, the current that
# the path deck draws from dynbias's kick node and adds to ota_t's tail line, the kick deck's
# length and the rms bound of the OTA lag fits. 10 uA on a sleep line ran ota_t's mirror far
# into strong inversion, and in sleep both OTAs slew for up to 1 us before they answer, which
# one lag follows only to 0.2 (ota_t) and 0.3 (ota_b).
Range = collections.namedtuple("Range", "segments awake level draw kick_stop lag_bound")
RANGES = {"hi": Range(4, 1, 1, 10e-6, 1.5e-6, 0.15), "lo": Range(1, 1, 0, 10e-6, 1.5e-6, 0.15),
          "sl": Range(1, 0, 0, 2e-6, 4e-6, 0.4)}
PASS_RANGES = RECORD_RANGES = ("hi", "lo")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class Corner:
    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.directory = environ["SIGNOFF_DIR"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ.get("SIGNOFF_VREF", "1.2"))
        except (KeyError, ValueError) as error:
            raise FitError(f"signoff environment incomplete: {error}")
        self.ut = fitting.thermal_voltage(self.temp)


# running ngspice

def compile_model():
    if os.path.exists(OSDI) and os.path.getmtime(OSDI) >= os.path.getmtime(SOURCE):
        return
    result = subprocess.run(["make", "-C", ROOT, "model"], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(OSDI):
        raise FitError("make model failed:\n" + result.stdout + result.stderr)


ERROR_LINE = re.compile(r"^\s*(error|.*\berror\b.*(line|analysis|simulation|singular|timestep))", re.I)


def run_deck(corner, name, text, outputs):
    """Write and run one deck in the corner's folder; every file in `outputs` must appear."""
    directory = corner.directory
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    paths = [os.path.join(directory, output) for output in outputs]
    for path in filter(os.path.exists, paths):
        os.remove(path)
    deck_path = os.path.join(directory, f"{name}.sp")
    with open(deck_path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=directory, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or bad:
        raise FitError(f"{name}: ngspice failed ({result.returncode}): {' | '.join(bad[:3])}")
    missing = [output for output, path in zip(outputs, paths)
               if not os.path.exists(path) or os.path.getsize(path) == 0]
    if missing:
        raise FitError(f"{name}: no output {', '.join(missing)}")
    return paths


def simulate(corner, name, title, body, control, model=False):
    """Run a deck of the corner's netlist, or of the fitted model, and return the files that its
    wrdata and print lines write, in order."""
    if model:
        lines = [f"* {title}", f".include {os.path.join(corner.directory, 'succor_models.spice')}",
                 f".temp {corner.temp}"] + body + [".control", f"pre_osdi {OSDI}"]
    else:
        lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"] + body + [".control"]
    text = "\n".join(lines + ["set num_threads=1"] + list(control) + [".endc", ".end", ""])
    outputs = [line.split()[1] if line.startswith("wrdata") else line.split(">")[-1].strip()
               for line in control if line.startswith("wrdata") or ">" in line]
    return run_deck(corner, name, text, outputs)


# the regulator's own netlist, opened where a deck forces a net

def open_regulator(drop=(), rename=None):
    """The body of ldo_open from cells/ldo.spice with the joins of ldo, less the instances in
    `drop`, with nets renamed by `rename`."""
    joins = {"vg_err": "vg", "vg_pass": "vg", "fb": "v1", "vss": "0"}
    joins.update(rename or {})
    body, inside = [], False
    with open(os.path.join(ROOT, "cells", "ldo.spice")) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] in (".subckt", ".ends"):
                inside = words[0] == ".subckt" and words[1] == "ldo_open"
            elif inside and words[0].lower() not in drop:
                body.append(" ".join([words[0]] + [joins.get(net, net) for net in words[1:-1]] + [words[-1]]))
    if not body:
        raise FitError("cells/ldo.spice: no ldo_open body")
    return body


def supplies(corner, name):
    awake, level = corner.vdd * RANGES[name].awake, corner.vdd * RANGES[name].level
    return [f"vsupply vin 0 {corner.vdd}", f"vawake awake 0 {awake}", f"vbias_hi bias_hi 0 {level}",
            f"ven1 en1 0 {level}", f"ven2 en2 0 {level}", f"ven3 en3 0 {level}",
            f"vreference vref 0 {corner.vref}"]


def cells_width(cell, prefix):
    """Total width of the devices in cells/CELL.spice whose names start with `prefix`."""
    with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
        widths = [re.search(r"\bw=([0-9.]+)", line) for line in handle if line.lower().startswith(prefix.lower())]
    if not widths or not all(widths):
        raise FitError(f"cells/{cell}.spice: no width for {prefix.strip()}")
    return sum(float(width.group(1)) for width in widths)


def sweep(corner, schedule, name, title, body, sources, probes, control=()):
    """Run `schedule` as one slow transient; `sources` maps each swept source to its line with
    PWL_ in place of the waveform."""
    body = body + [line.replace("PWL_", schedule.pwl(source)) for source, line in sources.items()]
    control = [f"tran 1u {schedule.stop_time():.6g} 0 1u", f"wrdata {name}_sweep.txt {' '.join(probes)}"] + list(control)
    files = simulate(corner, name, title, body, control)
    time, vectors = fitting.read_columns(files[0], len(probes))
    return time, vectors, files[1:]


# block runs and fits

# MD1 (W/L 0.21) runs in strong inversion over the whole sweep, where its slope factor can't
# be told from its specific current, so the slope factor is fixed
MD1_SLOPE = 1.3

SUPPLY_LOW, SUPPLY_HIGH = 1.5, 1.95

# current drawn from the ibp_err line on top of its own, so that XDP reaches the VSG that M4
# sees while the hold keeps its gate through a supply step
HOLD_DRAW = 10e-6

PASS_VSD = (0.03, 0.06, 0.1, 0.2, 0.3, 0.45, 0.6)
PASS_VSG_AC = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)


def characterise_pass(corner):
    segments = {name: RANGES[name].segments for name in PASS_RANGES}
    body, control = ["vgate g 0 0.9"], []
    for name, level in (("hi", corner.vdd), ("lo", 0)):
        body += [f"vsource_{name} s_{name} 0 {corner.vdd}", f"vdrain_{name} d_{name} 0 {corner.vref}",
                 f"ven_{name} en_{name} 0 {level}", f"lgate_{name} g g_{name} 1g", f"igate_{name} g_{name} 0 dc 0",
                 f"xpass_{name} s_{name} d_{name} g_{name} en_{name} en_{name} en_{name} 0 pass"]
    for k, vsd in enumerate(PASS_VSD):
        control += [f"alter vdrain_{name} dc = {corner.vdd - vsd}" for name in PASS_RANGES]
        control += [f"dc vgate 0 {corner.vdd - 0.25} 0.01", f"wrdata iv_{k}.txt i(vsource_hi) i(vsource_lo)"]
    for drive in ("igate", "vdrain"):
        control += [f"alter @{source}_{name}[acmag] = {int(source == drive)}" for source in ("igate", "vdrain")
                    for name in PASS_RANGES]
        for k, vsg in enumerate(PASS_VSG_AC):
            control += [f"alter vgate dc = {corner.vdd - vsg}", "ac lin 3 1e5 1e6", f"wrdata {drive}_{k}.txt v(g_hi) v(g_lo)"]
    files = simulate(corner, "pass", "pass device I-V and gate capacitance", body, control)

    curves = [fitting.read_columns(path, 2) for path in files[:len(PASS_VSD)]]
    vsg = corner.vdd - np.concatenate([gate for gate, _ in curves])
    vsd = np.concatenate([np.full(gate.size, drain) for (gate, _), drain in zip(curves, PASS_VSD)])
    current = {name: -np.concatenate([columns[k] for _, columns in curves]) for k, name in enumerate(PASS_RANGES)}

    # the law of one segment, fitted in the high range and checked in the low range
    window = (current["hi"] > 20e-6) & (current["hi"] < 60e-3) & (vsd >= 0.1)
    params, rms = fitting.fit_pass(vsg[window], vsd[window], current["hi"][window] / segments["hi"], corner.ut)
    law = [params[key] for key in fitting.PASS_LAW]
    window = (current["lo"] > 20e-6) & (current["lo"] < 15e-3) & (vsd >= 0.1)
    model = fitting.pass_current(vsg[window], vsd[window], *law, corner.ut, segments["lo"])
    low_rms = float(np.sqrt(np.mean(np.log(model / current["lo"][window]) ** 2)))
    if low_rms > 0.2:
        raise FitError(f"pass: the one-segment law misses the low range by {low_rms:.3g} in ln(I)")

    # Gate capacitance at the last VSD where the pass device carries 0.1 to 20 mA (high) or 5 mA
    # (low), each gate held through 1 GH. The capacitance to the drain is the gate's charge against
    # the drain voltage, not the drain's charge against the gate, which is 3 to 30 times larger.
    runs, fitted = [fitting.read_columns(path, 2, True) for path in files[len(PASS_VSD):]], {}
    for column, (name, top) in enumerate((("hi", 20e-3), ("lo", 5e-3))):
        split = [fitting.node_capacitance("pass gate", frequency, drawn[column], coupled[column])
                 for level, (frequency, drawn), (_, coupled) in zip(PASS_VSG_AC, runs, runs[len(PASS_VSG_AC):])
                 if 0.1e-3 <= fitting.pass_current(level, PASS_VSD[-1], *law, corner.ut, segments[name]) <= 1.5 * top]
        if not split:
            raise FitError(f"pass: no gate capacitance point in the {name} range")
        fitted[name] = dict(params, **dict(zip(("pass_cgs", "pass_cgd"), map(float, np.mean(split, axis=0)))))
    return fitted, {"pass_rms": rms, "pass_lo_rms": low_rms}


def characterise_passives(corner):
    body = ["xcomp vout vg x 0 comp", "xhpf vout hp_t vcm_t hp_b vcm_b kick_ota kick_dyn kick_tail 0 hpf",
            f"vvout vout 0 {corner.vref} ac 1", "vvg vg 0 0.9", "vvx x 0 0.3"]
    body += [f"v{net} {net} 0 0.6" for net in ("hp_t", "vcm_t", "hp_b", "vcm_b", "kick_ota", "kick_dyn", "kick_tail")]
    control = ["ac lin 3 8e6 10e6",
               "wrdata passives_c.txt i(vvg) i(vvx) i(vhp_t) i(vhp_b) i(vkick_ota) i(vkick_dyn) i(vkick_tail)",
               "alter @vvout[acmag] = 0", "alter @vvcm_t[acmag] = 1", "alter @vvcm_b[acmag] = 1",
               "ac lin 3 1e3 1.2e3", "wrdata passives_r.txt i(vhp_t) i(vhp_b)"]
    capacitors, resistors = simulate(corner, "passives", "comp and hpf", body, control)
    frequency, (miller, *coupled) = fitting.read_columns(capacitors, 7, True)
    impedance = 1 / miller[0]
    if impedance.imag >= 0:
        raise FitError("comp: Miller branch not capacitive")
    _, (r_t, r_b) = fitting.read_columns(resistors, 2, True)
    params = {"c_miller": -1 / (2 * math.pi * frequency[0] * impedance.imag), "r_null": abs(impedance.real),
              "r_hp_t": 1 / abs(r_t[0].real), "r_hp_b": 1 / abs(r_b[0].real)}
    for key, admittance in zip(("c_couple", "c_hp_t", "c_hp_b", "c_kick_ota", "c_kick_dyn", "c_kick_tail"), coupled):
        params[key] = fitting.capacitance(frequency, admittance)
    return params


def characterise_err(corner, name):
    low = corner.vref - 0.4
    # The hold on the ibp_err line returns from VIN = 1.95 V at the bias line's current alone,
    # 17 mV/us in the low range at slow_cold, so each window settles for 60 us
    schedule = fitting.Schedule({"vvout": low, "vvg": 0.0, "vvdyn": 0.9, "vsupply": corner.vdd, "vvx": 0.3,
                                 "ihold": 0.0}, settle=60e-6)
    # vg follows x, so that M2 carries nothing, until vvg lifts it 0.6 V above x
    schedule.add("m1", "vvout", low, corner.vref + 0.15)
    schedule.add("m2", "vvdyn", 0.6, 1.6, vvg=0.6)
    # M4's output conductance, M2 off, ahead of the supply ramps: in sleep the bias lines still
    # drift after a supply ramp when the next window starts, by more than the conductance shows
    schedule.add("m4_out", "vvg", 0.3, 1.0, vvdyn=0.0)
    # the bias lines over the supply range: M3 at a fixed x, then M4 at a fixed VSD with M2 off
    schedule.add("m3_supply", "vsupply", SUPPLY_LOW, SUPPLY_HIGH)
    schedule.add("m4_supply", "vsupply", SUPPLY_LOW, SUPPLY_HIGH, vvdyn=0.0,
                 together={"vvg": (0.6 + SUPPLY_LOW - corner.vdd, 0.6 + SUPPLY_HIGH - corner.vdd)})
    # XDP and M4 against a current drawn from the ibp_err line, M2 off
    schedule.add("hold", "ihold", 0.0, HOLD_DRAW, vvdyn=0.0)
    body = supplies(corner, name)[1:] + open_regulator(drop=("xpass", "xcomp", "xhpf", "xlvgc"))
    body += ["evg vg_follow 0 x 0 1", f"vv1 v1 0 {corner.vref}", "vvbn vbn 0 0",
             f"vvbp vbp 0 {corner.vdd}", "ehp_t hp_t 0 vcm_t 0 1", "ehp_b hp_b 0 vcm_b 0 1"]
    sources = {"vvout": f"vvout vout 0 dc {corner.vref} PWL_", "vvg": "vvg vg vg_follow dc 0.9 PWL_",
               "vvdyn": "vvdyn vdyn 0 dc 0.9 PWL_", "vsupply": f"vsupply vin 0 dc {corner.vdd} PWL_",
               "vvx": "vvx x 0 dc 0.3 PWL_", "ihold": "ihold ibp_err 0 dc 0 PWL_"}
    control = ["alter @evg[gain] = 0", "alter @vvx[acmag] = 1", "ac dec 5 1e6 1e8",
               f"wrdata {name}_err_x.txt i(vvx)", "alter @vvx[acmag] = 0", "alter @vvg[acmag] = 1",
               "ac dec 5 1e6 1e8", f"wrdata {name}_err_g.txt i(vvg)", "alter @vvg[acmag] = 0",
               "alter @ihold[acmag] = 1", "ac dec 5 1e6 1e7", f"wrdata {name}_hold_drawn.txt v(ibp_err)",
               "alter @ihold[acmag] = 0", "alter @vsupply[acmag] = 1", "ac dec 5 1e6 1e7",
               f"wrdata {name}_hold_supply.txt v(ibp_err)"]
    time, (into_x, into_g, into_vout, line_node), (x_path, g_path, drawn_path, supply_path) = sweep(
        corner, schedule, f"err_{name}", f"err stage, {name} range", body, sources,
        ["i(vvx)", "i(vvg)", "i(vvout)", "v(ibp_err)"], control)

    # M1 against its replica, then M2 from the current it takes out of the gate
    vout, into_x_m1, into_g_m1, into_vout_m1 = schedule.window("m1", time, into_x, into_g, into_vout)
    m3, m4, minimum_load = -into_x_m1[0], into_g_m1[0], abs(into_vout_m1[0])
    (m1_is, threshold, m1_n), m1_rms = fitting.fit_mos("m1", vout - corner.vref, 0.0, vout - 0.3, into_x_m1 + m3,
                                                       corner.ut, thresholds=(-0.3, 0.0, 0.3), floor=0.02 * m3)
    vdyn, into_g_m2 = schedule.window("m2", time, into_g)
    m2 = m4 - into_g_m2
    keep = m2 > 0.05 * m4
    (m2_is, m2_vt, m2_n), m2_rms = fitting.fit_mos("m2", vdyn[keep], 0.3, 0.9, m2[keep], corner.ut, bound=0.15)

    slopes = {label: np.polyfit(*schedule.window(label, time, vector), 1)[0]
              for label, vector in (("m3_supply", into_x), ("m4_out", into_g), ("m4_supply", into_g))}
    m3_supply = -slopes["m3_supply"]
    replica = cells_width("err", "XML7_") / cells_width("err", "XM3_")
    params = {"m1_is": m1_is, "m1_shift": -threshold, "m1_n": m1_n, "m2_is": m2_is, "m2_vt": m2_vt, "m2_n": m2_n,
              "m3_current": m3, "m3_supply": m3_supply, "ml7_current": replica * m3, "ml7_supply": replica * m3_supply,
              "load_supply": m3_supply * minimum_load / m3, "load_current": minimum_load}
    for key, path in (("cx", x_path), ("cg_err", g_path)):
        frequency, (admittance,) = fitting.read_columns(path, 1, True)
        params[key] = fitting.capacitance(frequency, admittance)

    # ibp_err hold: M4's law against the node's VSG, and XDP's as that law over the mirror ratio,
    # which is checked against the bias line's current plus the drawn one
    drawn, into_g_hold, node = schedule.window("hold", time, into_g, line_node)
    vsg = corner.vdd - node
    (m4_is, xdp_vt, xdp_n), m4_rms = fitting.fit_mos("m4", vsg, 0.0, corner.vdd - 0.3, into_g_hold, corner.ut,
                                                     thresholds=(0.6, 0.8, 1.0), floor=0.5 * m4)
    if not slopes["m4_out"] < 0:
        raise FitError(f"m4: current rises with VSD falling ({slopes['m4_out']:.3g} A/V)")
    units = cells_width("err", "XM4_") / cells_width("err", "XDP ")
    # The first tenth of the ramp is left out, because in sleep the hold lags it there
    beyond = drawn >= 0.1 * HOLD_DRAW
    ratio, mirror_rms = fitting.fit_mirror("m4", into_g_hold[beyond], into_g_hold[0] / units + drawn[beyond], units)
    line, xdp_is = into_g_hold[0] / ratio, m4_is / ratio
    frequency, (driven,) = fitting.read_columns(drawn_path, 1, True)
    _, (coupled,) = fitting.read_columns(supply_path, 1, True)
    c_hold, c_hold_vin = fitting.node_capacitance("ibp_err", frequency, driven, coupled)
    params.update({"hold_line": line, "hold_line_supply": slopes["m4_supply"] / ratio, "xdp_is": xdp_is,
                   "xdp_vt": xdp_vt, "xdp_n": xdp_n, "m4_ratio": ratio, "m4_lambda": -slopes["m4_out"] / m4,
                   "m4_vsd0": corner.vdd - 0.3, "c_hold": c_hold, "c_hold_vin": c_hold_vin})
    return params, {f"m1_rms_{name}": m1_rms, f"m2_rms_{name}": m2_rms, f"m4_mirror_rms_{name}": mirror_rms,
                    f"m4_rms_{name}": m4_rms}


def characterise_path(corner, name):
    schedule = fitting.Schedule({"vdb": 0.0, "vdt": 0.0, "ikd": 0.0, "ikt": 0.0, "vvx": 0.3})
    schedule.add("ota_b", "vdb", -0.05, 0.25)
    schedule.add("ota_t", "vdt", -0.05, 0.25)
    schedule.add("dynbias", "ikd", 0.0, RANGES[name].draw)
    schedule.add("tail", "ikt", 0.0, RANGES[name].draw)
    schedule.add("sink", "vvx", 0.01, 0.5)
    schedule.add("boost", "vvx", 0.01, 0.5, vdb=0.25)
    common = supplies(corner, name) + open_regulator(drop=("xpass", "xcomp", "xhpf"))
    common += [f"vvout vout 0 {corner.vref - 0.4}", "evg vg 0 x 0 1", "et ht_ref 0 vcm_t 0 1", "eb hb_ref 0 vcm_b 0 1"]
    sources = {"vdb": "vdb hb_ref hp_b dc 0 PWL_", "vdt": "vdt hp_t ht_ref dc 0 PWL_",
               "ikd": "ikd kick_dyn 0 dc 0 PWL_", "ikt": "ikt 0 ibn_ota dc 0 PWL_", "vvx": "vvx x 0 dc 0.3 PWL_"}
    # a unit AC current into the kick node and into the tail line, for the diode nodes behind them
    control = []
    for source, probes in (("ikd", "v(kick_dyn) v(xdynbias.diode)"), ("ikt", "v(ibn_ota) v(xota_t.mirror)")):
        control += [f"alter @{source}[acmag] = 1", "ac dec 10 1e4 1e9", f"wrdata {name}_{source}_ac.txt {probes}",
                    f"alter @{source}[acmag] = 0"]
    time, (into_x, into_g, kick, diode, vdyn, vin, tail, mirror), (kick_ac, tail_ac) = sweep(
        corner, schedule, f"path_{name}", f"boost paths, dynbias and ota_t's tail, {name} range", common, sources,
        ["i(vvx)", "i(evg)", "v(kick_dyn)", "v(xdynbias.diode)", "v(vdyn)", "v(vin)", "v(ibn_ota)",
         "v(xota_t.mirror)"], control)
    params, report = {}, {}

    # M3B saturation against x, so that the limit is that of a saturated M3B
    x, sink_only = schedule.window("sink", time, into_x)
    (with_boost,) = schedule.window_at("boost", x, time, into_x)
    params["sink_vdsat"], _ = fitting.fit_knee(x, -sink_only)
    params["m3b_vdsat"], _ = fitting.fit_knee(x, sink_only - with_boost)
    at_x = 1 - math.exp(-0.3 / params["m3b_vdsat"])

    # ota_b draws from x through M3B, ota_t feeds the gate through M4B
    boosts = {}
    for tag, vector, sign, share in (("b", into_x, -1, at_x), ("t", into_g, 1, 1.0)):
        vd, into = schedule.window(f"ota_{tag}", time, vector)
        boosts[tag] = sign * (into - into[np.argmin(np.abs(vd))])
        fit, report[f"ota_{tag}_rms_{name}"] = fitting.fit_boost(vd, np.maximum(boosts[tag], 0))
        params.update({f"ota_{tag}_limit": fit["limit"] / share, f"ota_{tag}_ratio": fit["ratio"],
                       f"ota_{tag}_slope": fit["slope"], f"ota_{tag}_offset": 0.0})
        report[f"dead_band_{tag}_mv_{name}"] = 1e3 * fitting.dead_band(fit["ratio"], fit["slope"])

    # dynbias, from a current drawn out of the kick node: MD3's diode with the sinks' current, Xcg
    # from the kick node into it (its gate on the ibn_dyn line, so only its pinch-off is seen), and
    # the vdyn diode
    drawn, kick_d, diode_d, vdyn_d, vin_d = schedule.window("dynbias", time, kick, diode, vdyn, vin)
    sink, md3_is, md3_vt, md3_n, report[f"md3_rms_{name}"] = fitting.fit_diode_with_sink(
        vin_d - diode_d, drawn, corner.ut)
    # Xcg is fitted over the top nine tenths of the draw, where a kick takes it, because in sleep
    # the sinks reverse once the kick node falls below vss
    (cg_is, cg_threshold, _), report[f"xcg_rms_{name}"] = fitting.fit_mos(
        "xcg", 0.0, kick_d, diode_d, sink + drawn, corner.ut, thresholds=(-0.4, -0.2, 0.0), slope=1.0,
        floor=0.1 * drawn.max())
    ratio = cells_width("dynbias", "Xmd2_") / cells_width("dynbias", "Xmd3")
    mirrored = ratio * (sink + drawn)
    saturated = vin_d - vdyn_d > 0.35
    (md1_is, md1_vt, md1_n), report[f"md1_rms_{name}"] = fitting.fit_mos(
        "md1", vdyn_d[saturated], 0.0, vdyn_d[saturated], mirrored[saturated], corner.ut, slope=MD1_SLOPE)
    params.update({"md1_is": md1_is, "md1_vt": md1_vt, "md1_n": md1_n, "md_sink": sink, "md3_is": md3_is,
                   "md3_vt": md3_vt, "md3_n": md3_n, "md_ratio": ratio, "cg_is": cg_is, "cg_pinch": -cg_threshold})

    # ota_t's tail line (the Xref diode on ibn_ota) from a current added to it, and the mirror
    # diode from the pair's left side, half of the tail units' current with the pair balanced. The
    # first 3 % of the ramp is left out, where the mirror lags it in sleep and the law went to an
    # exponential with a specific current of 1e11 A that the sleep card's operating point failed on.
    added, reference, mirror_t, vin_t = schedule.window("tail", time, tail, mirror, vin)
    line, tail_is, tail_vt, tail_n, report[f"tail_rms_{name}"] = fitting.fit_diode_with_sink(reference, added, corner.ut)
    units = cells_width("ota_t", "Xtail") / cells_width("ota_t", "Xref ")
    (mirror_is, mirror_vt, mirror_n), report[f"mirror_rms_{name}"] = fitting.fit_mos(
        "ota_t mirror", vin_t - mirror_t, 0.0, vin_t - mirror_t, units * (line + added) / 2, corner.ut,
        thresholds=(0.4, 0.6, 0.8), floor=units * (line + 0.03 * added.max()) / 2)
    params.update({"tail_line": line, "tail_is": tail_is, "tail_vt": tail_vt, "tail_n": tail_n, "tail_units": units,
                   "ota_t_pull": cells_width("ota_t", "Xpull") / cells_width("ota_t", "Xtail"),
                   "mirror_is": mirror_is, "mirror_vt": mirror_vt, "mirror_n": mirror_n})

    # Each diode node's capacitance to vin is its pole against the node that drives it, times the
    # diode's conductance at rest. A fall of the kick node and a rise of the tail line raise the VSG.
    for key, path, sign, law in (("c_diode", kick_ac, 1, (md3_is, md3_vt, md3_n, vin_d[0] - diode_d[0])),
                                 ("c_mirror", tail_ac, -1, (mirror_is, mirror_vt, mirror_n, vin_t[0] - mirror_t[0]))):
        frequency, (driving, node) = fitting.read_columns(path, 2, True)
        band = frequency <= 1e8
        _, _, tau, report[f"{key}_fit_{name}"] = fitting.fit_first_order(key, frequency[band],
                                                                         sign * (node / driving)[band], h_inf=0.0)
        params[key] = tau * fitting.diode_conductance(*law, corner.ut)

    # MD2 leaves saturation as vdyn nears vin
    share = md1_is * fitting.ekv((vdyn_d - md1_vt) / md1_n / corner.ut) / mirrored
    leaving = (share > 0.5) & (share < 0.98)
    params["md2_vdsat"], _ = fitting.fit_knee((vin_d - vdyn_d)[leaving], share[leaving], amplitude=1.0)

    # MD4's share of the M3B current, from the vdyn it produces along the ota_b transfer
    _, vdyn_b = schedule.window("ota_b", time, vdyn)
    on = (boosts["b"] > 0.2 * boosts["b"].max()) & (vin[0] - vdyn_b > 0.35)
    needed = md1_is * fitting.ekv((vdyn_b[on] - md1_vt) / md1_n / corner.ut) / ratio
    params["md4_share"] = float(np.median((needed - sink) / (boosts["b"][on] / at_x)))
    if not params["md4_share"] > 0:
        raise FitError("dynbias: vdyn does not follow the ota_b boost")
    return params, report


def characterise_kick(corner, name, params):
    """The hpf nodes and kick nodes against a VOUT fall and a VOUT rise, with M1 held at its rest
    current."""
    vref = corner.vref
    body = supplies(corner, name) + open_regulator(drop=("xpass", "xcomp", "xlvgc"))
    body += ["ev1 v1 0 vout 0 1", "vvx x 0 0.3", "evg vg 0 x 0 1", "ivdyn 0 vdyn dc 0 ac 0"]
    control = [f"tran 0.2n {RANGES[name].kick_stop:.6g} 0 0.5n", f"wrdata {name}_kick_step.txt v(vout) i(vvx)",
               "alter @vvout[acmag] = 1", "ac dec 10 1e3 1e9",
               f"wrdata {name}_kick_ac.txt v(hp_t) v(vcm_t) v(hp_b) v(vcm_b) v(kick_ota) v(kick_dyn) v(ibn_ota)",
               "alter @vvout[acmag] = 0", "alter @ivdyn[acmag] = 1", "ac dec 5 1e7 1e9",
               f"wrdata {name}_kick_vdyn.txt v(vdyn)", "op", f"print v(vcm_t) v(vcm_b) > {name}_kick_op.txt"]
    files = simulate(corner, f"kick_{name}", f"high-passes and kick nodes, {name} range",
                     body + [f"vvout vout 0 dc {vref} ac 0 pwl(0 {vref} 100n {vref} 150n {vref - 0.1})"], control)
    (release,) = simulate(corner, f"release_{name}", f"ota_t and M4B against a VOUT rise, {name} range",
                          body + [f"vvout vout 0 dc {vref} pwl(0 {vref} 100n {vref} 200n {vref + 0.15})"],
                          ["tran 0.2n 1u 0 0.5n", f"wrdata {name}_release.txt v(vout) i(evg) v(ibn_ota) "
                           "v(xota_t.mirror) v(hp_t) v(vcm_t)"])
    result, report = {}, {}

    # Each coupler's resistor returns to a common-mode level of the bias cell, which follows
    # VOUT through it, so the OTA sees hp less vcm
    frequency, (hp_t, cm_t, hp_b, cm_b, kick_ota, kick_dyn, tail) = fitting.read_columns(files[1], 7, True)
    band = frequency <= 1e8
    for tag, hp, cm in (("t", hp_t, cm_t), ("b", hp_b, cm_b)):
        coupler, report[f"coupler_{tag}_fit_{name}"] = fitting.fit_coupler(
            frequency[band], hp[band], cm[band], params[f"c_hp_{tag}"], params[f"r_hp_{tag}"])
        result.update({f"{key}_{tag}": value for key, value in coupler.items()})
    # ota_b's kicked mirror gate also follows VOUT partly below 2 MHz, which the load step never
    # reaches
    fast = band & (frequency >= 2e6)
    _, gain, tau, report[f"kick_ota_fit_{name}"] = fitting.fit_first_order("kick_ota", frequency[fast],
                                                                           kick_ota[fast], h0=0.0)
    result["kick_ota_g"] = params["c_kick_ota"] / (gain * tau)
    result["kick_ota_c"] = max(params["c_kick_ota"] / gain - params["c_kick_ota"], 0.0)
    # dynbias's kick node and ota_t's tail reference, each against its own capacitance
    for key, coupling, vector in (("c_kick_node", "c_kick_dyn", kick_dyn), ("c_tail", "c_kick_tail", tail)):
        _, gain, _, report[f"{key}_fit_{name}"] = fitting.fit_first_order(key, frequency[band], vector[band], h0=0.0)
        result[key] = max(params[coupling] / gain - params[coupling], 0.0)
    frequency, (vdyn,) = fitting.read_columns(files[2], 1, True)
    result["c_vdyn"] = fitting.capacitance(frequency, 1 / vdyn)

    with open(files[3]) as handle:
        levels = dict(re.findall(r"v\((vcm_[tb])\)\s*=\s*([-+0-9.eE]+)", handle.read()))
    if len(levels) != 2:
        raise FitError(f"kick_{name}: no common-mode levels")
    result.update({key: float(value) for key, value in levels.items()})
    fitted = dict(params, **result)

    # kick gain into ota_b and its output lag, fitted to the M3B current that the fall draws, from
    # the current's own half time over ln 2. In sleep ota_b answers only after about 1 us, which
    # no single lag follows, so the lag is held there.
    time, (vout, into_x) = fitting.read_columns(files[0], 2)
    grid = np.arange(0, time[-1], 0.5e-9)
    at_x = 1 - math.exp(-0.3 / params["m3b_vdsat"])
    measured = -(np.interp(grid, time, into_x) - into_x[0]) / (params["ota_b_limit"] * at_x)
    pair, kick = fitting.ota_inputs(grid, np.interp(grid, time, vout), fitted)
    result["kick_ota_gain"], result["ota_b_tau"], report[f"kick_ota_rms_{name}"] = fitting.fit_lag(
        "ota_b", grid, fitting.ota_b_drive(pair, fitted), measured, fitting.lag_time_constant(grid, measured, 100e-9),
        params["ota_b_round"], RANGES[name].lag_bound, kick, hold_tau=name == "sl")

    # ota_t's lag from the M4B current that the rise draws, with its drive taken from the pair
    # input, the tail line and the mirror gate as they move in the same run
    time, (vout, into_g, reference, mirror, hp_t, cm_t) = fitting.read_columns(release, 6)
    grid = np.arange(0, time[-1], 0.5e-9)
    line = params["tail_is"] * fitting.ekv((np.interp(grid, time, reference) - params["tail_vt"])
                                           / params["tail_n"] / corner.ut) / params["tail_line"]
    held = params["mirror_is"] / (params["tail_units"] * params["tail_line"]) * fitting.ekv(
        (corner.vdd - np.interp(grid, time, mirror) - params["mirror_vt"]) / params["mirror_n"] / corner.ut)
    drive = fitting.ota_t_drive(np.interp(grid, time, hp_t - cm_t), line, held, params["ota_t_ratio"],
                                params["ota_t_slope"], params["ota_t_pull"])
    measured = (np.interp(grid, time, into_g) - into_g[0]) / params["ota_t_limit"]
    _, result["ota_t_tau"], report[f"ota_t_lag_rms_{name}"] = fitting.fit_lag(
        "ota_t", grid, drive, measured, fitting.lag_time_constant(grid, measured, 100e-9), params["ota_t_round"],
        RANGES[name].lag_bound)
    return result, report


def characterise_lvgc(corner, name):
    body = supplies(corner, name) + open_regulator(drop=("xpass", "xcomp", "xhpf"), rename={"fb": "fb"})
    body += [f"vvout vout 0 {corner.vref}", "vvg vg 0 0.9", "ehp_t hp_t 0 vcm_t 0 1", "ehp_b hp_b 0 vcm_b 0 1",
             "lbreak v1 fb 1g", "cbreak fb fb_ac 1", "vfb_ac fb_ac 0 dc 0 ac 1"]
    control = ["ac dec 10 10 1e8", f"wrdata {name}_lvgc_gain.txt v(v1) v(fb)",
               "alter @vfb_ac[acmag] = 0", "alter @vsupply[acmag] = 1", "ac dec 10 10 1e8",
               f"wrdata {name}_lvgc_supply.txt v(v1) v(vin)"]
    files = simulate(corner, f"lvgc_{name}", f"lvgc open loop, {name} range", body, control)
    frequency, (v1, fb) = fitting.read_columns(files[0], 2, True)
    gain = -v1 / fb
    band = np.abs(gain) > 3
    dc_gain, _, tau, gain_error = fitting.fit_first_order("lvgc gain", frequency[band], gain[band], bound=0.35,
                                                          h_inf=0.0, relative=True)
    frequency, (v1, vin) = fitting.read_columns(files[1], 2, True)
    # above 1 MHz the loop gain is under one and the regulator's own paths take over
    band = frequency < 1e6
    h0, h_inf, supply_tau, supply_error = fitting.fit_first_order("lvgc supply", frequency[band], (v1 / vin)[band])
    params = {"lvgc_gain": dc_gain, "lvgc_tau": tau, "lvgc_supply_dc": h0, "lvgc_supply_hf": h_inf,
              "lvgc_supply_tau": supply_tau, "vin_nominal": corner.vdd}
    return params, {f"lvgc_gain_fit_{name}": gain_error, f"lvgc_supply_fit_{name}": supply_error}


# the fitted model

def write_parameters(corner, params):
    cards = [f"* succor model cards fitted at {corner.name}"]
    table = []
    for name, values in params.items():
        fields = sorted(values.items())
        cards.append(f".model succor_{name} succor " + " ".join(f"{key}={value:.6g}" for key, value in fields))
        table += [f"{name} {key} {value:.6g}" for key, value in fields]
    for file_name, lines in (("succor_models.spice", cards), ("params.txt", table)):
        with open(os.path.join(corner.directory, file_name), "w") as handle:
            handle.write("\n".join(lines) + "\n")


def characterise(corner):
    # MS is a copy of the pass device's fingers, so its law is the pass law at its width
    ms_segments = cells_width("err", "XMS ") / cells_width("pass", "xpass0")
    params = {name: {"segments": kind.segments, "ms_segments": ms_segments, "ota_b_round": 0.02,
                     "ota_t_round": 0.02} for name, kind in RANGES.items()}
    pass_params, report = characterise_pass(corner)
    pass_params["sl"] = pass_params["lo"]
    passives = characterise_passives(corner)
    for name, values in params.items():
        values.update(pass_params[name], **passives)
        for step in (characterise_err, characterise_path, characterise_lvgc):
            fitted, notes = step(corner, name)
            values.update(fitted)
            report.update(notes)
        fitted, notes = characterise_kick(corner, name, values)
        values.update(fitted)
        report.update(notes)
    return params, report


# load steps, on the model and on the transistors

# each step's deck, its load up to the first release, the range pins that the model drops, and
# the times of the step, the release and the end
Step = collections.namedtuple("Step", "deck rise release pins start end stop")
STEPS = {"hi": Step("step_hi.sp", "iload vout 0 pwl(0 0.1m 15u 0.1m 15.2u 20m", "80u 20m 80.2u 0.1m",
                    ("vhi", "xhi", "vawake", "xawake"), 15e-6, 80e-6, 85e-6),
         "sl": Step("step_sl.sp", "iload vout 0 pwl(0 0.01m 20u 0.01m 20.2u 0.5m", "25u 0.5m 25.2u 0.01m",
                    ("vrange", "xrange"), 20e-6, 25e-6, 30e-6)}
STEP_DROPPED = ("ecopy_gate", "ecopy_drain", "xcopy")


def step_lines(step, path=None):
    """The sources and load of the step's deck, and its first sampling mark where it has marks,
    with its load cut after the first release."""
    path, load = path or os.path.join(ROOT, "benches", step.deck), f"{step.rise} {step.release})"
    with open(path) as handle:
        netlist = handle.read().split("\n.control")[0]
    lines, found = [], ""
    for statement in re.sub(r"\n\+", " ", netlist).splitlines():
        words = statement.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        name = words[0].lower()
        if name == "iload":
            found = " ".join(words)
        elif name not in STEP_DROPPED and not (name.startswith("vmark") and name != "vmark1"):
            lines.append(statement)
    if not found.startswith(step.rise + " ") or not re.search(rf" {step.release}[ )]", found):
        raise FitError(f"{path}: the load no longer steps as {load}")
    if not any(line.startswith("xdut") for line in lines):
        raise FitError(f"{path}: no xdut line")
    return lines + [load]


def run_step(corner, model, name="hi"):
    """VOUT's undershoot on a range's load step and its overshoot on the release (V)."""
    step = STEPS[name]
    lines = step_lines(step)
    tag = f"step{'' if name == 'hi' else '_' + name}_{'model' if model else 'transistors'}"
    if model:
        lines = [f"nreg vin vout vref 0 succor_{name}" if line.startswith("xdut") else line
                 for line in lines if not line.startswith(step.pins)]
        body = [f".include {os.path.join(ROOT, 'benches', 'harness.spice')}", f".param vdd={corner.vdd}",
                f".param vref={corner.vref}"] + lines
    else:
        body = [f".include {os.path.join(ROOT, 'cells', 'ldo.spice')}",
                f".include {os.path.join(ROOT, 'benches', 'harness.spice')}"] + lines
    control = [f"tran 1n {step.stop:.6g} 0 2.5n", f"wrdata {tag}.txt v(vout)"]
    (path,) = simulate(corner, tag, f"load step and release, {name} range", body, control, model=model)
    time, (vout,) = fitting.read_columns(path, 1)
    np.savetxt(os.path.join(corner.directory, f"{tag}.csv"), np.column_stack([time, vout]), fmt=["%.6e", "%.6f"],
               delimiter=",", header="time_s,vout_v", comments="")
    return (fitting.undershoot(time, vout, step.start - 10e-9, step.start, step.end),
            fitting.overshoot(time, vout, step.end - 10e-9, step.end, step.stop))


# records from the model: line steps and supply rejection

LINE_LOADS = {"hi": (0, 20), "lo": (0, 5)}
PSRR_LOADS = {"hi": (0, 1, 20), "lo": (0, 1, 5)}
PSRR_POINTS = {"100hz": 1e2, "1khz": 1e3, "10khz": 1e4, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}


def model_cases(corner, name, tag, supply, loads, analysis, probes):
    """Run the model once a load with the same supply, and return each run's output file."""
    body = [f".include {os.path.join(ROOT, 'benches', 'harness.spice')}", supply,
            "xsupply supply vin supply_feed", f"vreference reference 0 {corner.vref}",
            "xreference reference vref reference_feed", f"nreg vin vout vref 0 succor_{name}",
            "cload vout 0 100p", "iload vout 0 dc 0"]
    control = []
    for load in loads:
        output = f"{tag}_{name}_{load:g}ma".replace(".", "p") + ".txt"
        control += [f"alter iload dc = {load * 1e-3}", analysis, f"wrdata {output} {probes}"]
    return simulate(corner, f"{tag}_{name}".replace(".", "p"), f"model {tag}, {name} range", body, control, model=True)


def line_steps(corner, name, loads=None, low=SUPPLY_LOW, high=SUPPLY_HIGH):
    """VOUT's peak move (V) after VIN steps from `low` to `high` and back, 1 us edges."""
    loads = loads or LINE_LOADS[name]
    supply = f"vsupply supply 0 pwl(0 {low} 20u {low} 21u {high} 60u {high} 61u {low})"
    files = model_cases(corner, name, f"line_{low:g}_{high:g}v", supply, loads, "tran 5n 100u 0 50n", "v(vout)")
    moves = {}
    for load, path in zip(loads, files):
        time, (vout,) = fitting.read_columns(path, 1)
        moves[(load, "up")] = fitting.peak_move(time, vout, 19.99e-6, 20e-6, 55e-6)
        moves[(load, "down")] = fitting.peak_move(time, vout, 59.99e-6, 60e-6, 100e-6)
    return moves


def supply_rejection(corner, name, loads=None, vdd=None):
    """Rejection (dB) from VIN to VOUT, 100 Hz to 10 MHz, one curve a load."""
    loads = loads or PSRR_LOADS[name]
    vdd = vdd or corner.vdd
    files = model_cases(corner, name, f"psrr_{vdd:g}v", f"vsupply supply 0 dc {vdd} ac 1", loads,
                        "ac dec 20 100 1e7", "v(vout) v(vin)")
    curves = {}
    for load, path in zip(loads, files):
        frequency, (vout, vin) = fitting.read_columns(path, 2, True)
        curves[load] = (frequency, fitting.rejection_db(frequency, vout, vin))
        np.savetxt(path[:-4] + ".csv", np.column_stack(curves[load]), fmt=["%.6e", "%.3f"], delimiter=",",
                   header="frequency_hz,rejection_db", comments="")
    return curves


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    try:
        corner = Corner(os.environ)
        compile_model()
        params, report = characterise(corner)
        write_parameters(corner, params)
        with open(os.path.join(corner.directory, "fit_report.txt"), "w") as handle:
            handle.writelines(f"{key} {value:.4g}\n" for key, value in sorted(report.items()))
        for name in RANGES:
            say(f"dead_band_b_{name}_mv", report[f"dead_band_b_mv_{name}"])
            say(f"dead_band_t_{name}_mv", report[f"dead_band_t_mv_{name}"])
            say(f"ota_b_tau_{name}_ns", params[name]["ota_b_tau"] * 1e9)
            say(f"ota_t_tau_{name}_ns", params[name]["ota_t_tau"] * 1e9)

        model_under, model_over = (1e3 * figure for figure in run_step(corner, model=True))
        transistors_under, transistors_over = (1e3 * figure for figure in run_step(corner, model=False))
        say("undershoot_model_mv", model_under)
        say("undershoot_transistors_mv", transistors_under)
        say("undershoot_err_pct", fitting.error_pct(model_under, transistors_under))
        say("overshoot_model_mv", model_over)
        say("overshoot_transistors_mv", transistors_over)
        say("undershoot_sleep_model_mv", 1e3 * run_step(corner, True, "sl")[0])
        say("undershoot_sleep_transistors_mv", 1e3 * run_step(corner, False, "sl")[0])

        for name in RECORD_RANGES:
            for (load, direction), move in line_steps(corner, name).items():
                say(f"line_{direction}_{name}_{load}ma_mv", 1e3 * move)
        for name in RECORD_RANGES:
            for load, (frequency, rejection) in supply_rejection(corner, name).items():
                for label, point in PSRR_POINTS.items():
                    say(f"psrr_{name}_{load}ma_{label}_db", fitting.at_frequency(frequency, rejection, point))
    except (FitError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
