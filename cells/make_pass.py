#!/usr/bin/env python3
"""Write cells/pass.spice (the three joinable segments are identical, so they are generated)."""
import math
import os

def mos(name, model, d, g, s, b, w, l, nf=1, note=""):
    wf = w / nf
    ad = math.floor((nf + 1) / 2) * wf * 0.29
    as_ = math.floor((nf + 2) / 2) * wf * 0.29
    pd = 2 * math.floor((nf + 1) / 2) * (wf + 0.29)
    ps = 2 * math.floor((nf + 2) / 2) * (wf + 0.29)
    geo = f"w={w:g} l={l:g}" + (f" nf={nf}" if nf > 1 else "")
    geo += f" ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"
    line = f"x{name} {d} {g} {s} {b} sky130_fd_pr__{model} {geo}"
    return line + (f" $ {note}" if note else "")

PASS_W, PASS_NF = 562.5, 75
out = []
out.append("* succor-rail segmented PMOS pass device, written by cells/make_pass.py: edit the script, not this file")
out.append(".subckt pass vin vout vg en1 en2 en3 vss")
out.append("")
out.append("* segment 0, always joined")
out.append("* Every segment is two 562.5 um halves because the kit bins on total width (wmax 1010 um).")
for h in "ab":
    out.append(mos(f"pass0{h}", "pfet_01v8", "vout", "vg", "vin", "vin", PASS_W, 0.18, PASS_NF,
                   "7.5 um fingers, 1.125 mm per segment for 20 mA at slow_cold dropout"))

for k in (1, 2, 3):
    en, en_b, en_buf = f"en{k}", f"en{k}_b", f"en{k}_buf"
    gate, delay, delay_b = f"gate{k}", f"delay{k}", f"delay{k}_b"
    strong, strong_b = f"strong{k}", f"strong{k}_b"
    out.append("")
    out.append(f"* segment {k}")
    for h in "ab":
        out.append(mos(f"pass{k}{h}", "pfet_01v8", "vout", gate, "vin", "vin", PASS_W, 0.18, PASS_NF,
                       "matches segment 0"))
    out.append("")
    out.append(f"* en{k} buffers")
    if k == 1:
        out.append("* Logic PMOS use L 0.25 because at L 0.15 they leak about 50 nA/um at fast_hot.")
    out.append(mos(f"inv{k}p", "pfet_01v8", en_b, en, "vin", "vin", 1, 0.25, note="minimum logic"))
    out.append(mos(f"inv{k}n", "nfet_01v8", en_b, en, "vss", "vss", 0.5, 0.15, note="minimum logic"))
    out.append(mos(f"buf{k}p", "pfet_01v8", en_buf, en_b, "vin", "vin", 1, 0.25, note="minimum logic"))
    out.append(mos(f"buf{k}n", "nfet_01v8", en_buf, en_b, "vss", "vss", 0.5, 0.15, note="minimum logic"))
    out.append("")
    out.append(f"* soft join switch")
    out.append(mos(f"weak{k}n", "nfet_01v8_lvt", "vg", en_buf, gate, "vss", 0.42, 4,
                   note="long L for a 1 us join"))
    out.append(mos(f"weak{k}p", "pfet_01v8_lvt", "vg", en_b, gate, "vin", 0.42, 6,
                   note="lvt conducts at mid-rail at slow_cold, long L for a 1 us join"))
    out.append("")
    out.append(f"* release pull-up")
    out.append(mos(f"pullup{k}", "pfet_01v8", gate, en_buf, "vin", "vin", 0.42, 8,
                   note="long L for a 1 us release"))
    out.append("")
    out.append(f"* strong switch")
    if k == 1:
        out.append("* At slow_cold the switch has a dead band near vg = 0.9 V (RC up to about 10 ns), because")
        out.append("* both devices lose their overdrive there and an lvt PMOS would leak too much when off.")
    out.append(mos(f"strong{k}n", "nfet_01v8_lvt", "vg", strong, gate, "vss", 100, 0.15, 20,
                   note="lvt narrows the mid-rail dead band, off VGS is negative"))
    out.append(mos(f"strong{k}p", "pfet_01v8", "vg", strong_b, gate, "vin", 100, 0.18, 20,
                   note="regular Vt at L 0.18, as lvt or L 0.15 leak uA into vg when off"))
    out.append("")
    out.append(f"* strong switch delay")
    nodes = [en_buf, f"delay{k}_r1", f"delay{k}_r2", f"delay{k}_r3", delay]
    for i in range(4):
        out.append(f"xdelay{k}r{i+1} {nodes[i]} {nodes[i+1]} vss sky130_fd_pr__res_high_po w=0.35 l=270"
                   + " $ four in series, 1.1 MOhm with the cap for 1 us")
    out.append(f"xdelay{k}c {delay} vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, largest unit")
    out.append(mos(f"reset{k}", "nfet_01v8", delay, en_b, "vss", "vss", 0.42, 0.15,
                   note="minimum, clears the delay so a quick rejoin waits the full time"))
    out.append(mos(f"sense{k}p", "pfet_01v8", delay_b, delay, "vin", "vin", 0.42, 1,
                   note="long L limits crossbar current on the slow ramp"))
    out.append(mos(f"sense{k}n", "nfet_01v8", delay_b, delay, "vss", "vss", 0.42, 1,
                   note="long L limits crossbar current on the slow ramp"))
    out.append("")
    out.append(f"* strong switch drive")
    out.append("* The NOR takes en directly as well, so the switch opens within a few ns of en falling.")
    out.append(mos(f"nor{k}pa", "pfet_01v8", f"nor{k}_mid", en_b, "vin", "vin", 2, 0.25,
                   note="series pair, 2x for rise time"))
    out.append(mos(f"nor{k}pb", "pfet_01v8", strong, delay_b, f"nor{k}_mid", "vin", 2, 0.25,
                   note="series pair, 2x for rise time"))
    out.append(mos(f"nor{k}na", "nfet_01v8", strong, en_b, "vss", "vss", 1, 0.15, note="drives 0.2 pF in ns"))
    out.append(mos(f"nor{k}nb", "nfet_01v8", strong, delay_b, "vss", "vss", 1, 0.15, note="drives 0.2 pF in ns"))
    out.append(mos(f"drv{k}p", "pfet_01v8", strong_b, strong, "vin", "vin", 2, 0.25, note="drives 0.2 pF in ns"))
    out.append(mos(f"drv{k}n", "nfet_01v8", strong_b, strong, "vss", "vss", 1, 0.15, note="drives 0.2 pF in ns"))

out.append("")
out.append(".ends pass")
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "pass.spice"), "w") as handle:
    handle.write("\n".join(out) + "\n")
