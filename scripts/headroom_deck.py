#!/usr/bin/env python3
"""alabq headroom deck writer"""

import sys

# Devices whose saturation the filter needs: name, instance path, model, W, L, nf,
# and the drain, gate, source and bulk nets as the deck sees them after op.
DEVICES = [
    ("cg_p", "nfet_01v8_lvt", 600, 0.25, 60, "outp", "xf.xbq.gp", "inp", "inp"),
    ("cg_n", "nfet_01v8_lvt", 600, 0.25, 60, "outn", "xf.xbq.gn", "inn", "inn"),
    ("diode_source_p", "pfet_01v8", 150, 1, 20, "xf.xbq.gp", "ibn_bq", "vdd", "vdd"),
    ("diode_source_n", "pfet_01v8", 150, 1, 20, "xf.xbq.gn", "ibn_bq", "vdd", "vdd"),
    ("input_sink_p", "nfet_01v8", 48, 3, 12, "inp", "xf.vgi", "0", "0"),
    ("input_sink_n", "nfet_01v8", 48, 3, 12, "inn", "xf.vgi", "0", "0"),
    ("output_source_p", "pfet_01v8", 525, 0.5, 50, "outp", "xf.xbq.vgx", "xf.xbq.sop", "vdd"),
    ("output_source_n", "pfet_01v8", 525, 0.5, 50, "outn", "xf.xbq.vgx", "xf.xbq.son", "vdd"),
    ("fixed_source", "pfet_01v8", 73, 1, 8, "xf.xbq.fx", "ibn_bq", "vdd", "vdd"),
    ("fixed_mirror", "nfet_01v8", 30, 1, 3, "xf.xbq.vgx", "xf.xbq.fx", "0", "0"),
    ("loop_sink", "nfet_01v8", 6, 3, 2, "xf.xbq.pb", "xf.vgo", "0", "0"),
    ("loop_mirror", "pfet_01v8", 40, 1, 4, "xf.xbq.vgx", "xf.xbq.pb", "vdd", "vdd"),
    ("ncap_pair_p", "nfet_01v8_lvt", 540, 0.25, 54, "inp", "inn", "xf.xnc.sp", "xf.xnc.sp"),
    ("ncap_pair_n", "nfet_01v8_lvt", 540, 0.25, 54, "inn", "inp", "xf.xnc.sn", "xf.xnc.sn"),
    ("ncap_tail_p", "nfet_01v8_lvt", 360, 1, 36, "xf.xnc.sp", "ibp_nc", "0", "0"),
    ("ncap_tail_n", "nfet_01v8_lvt", 360, 1, 36, "xf.xnc.sn", "ibp_nc", "0", "0"),
]
DEVICES += [
    ("cmo_tail", "nfet_01v8_lvt", 8, 2, 1, "xf.xcmo.tail", "ibp_cmo", "0", "0"),
    ("cmo_pair_sense", "nfet_01v8_lvt", 80, 2, 8, "xf.xcmo.d1", "xf.xcmo.cm", "xf.xcmo.tail", "0"),
    ("cmo_pair_ref", "nfet_01v8_lvt", 80, 2, 8, "xf.vgo", "vocm", "xf.xcmo.tail", "0"),
    ("cmo_fold_sense", "pfet_01v8", 32, 3, 4, "xf.xcmo.d1", "xf.xcmo.pf", "vdd", "vdd"),
    ("cmo_fold_ref", "pfet_01v8", 32, 3, 4, "xf.vgo", "xf.xcmo.pf", "vdd", "vdd"),
    ("cmo_fold_bias", "nfet_01v8_lvt", 6, 2, 1, "xf.xcmo.pf", "ibp_cmo", "0", "0"),
    ("cmo_mirror", "nfet_01v8", 2, 8, 1, "xf.vgo", "xf.xcmo.m1", "0", "0"),
]
DEVICES += [
    ("cmi_tail", "nfet_01v8_lvt", 32, 2, 4, "xf.xcmi.tail", "ibp_cmi", "0", "0"),
    ("cmi_pair_sense", "nfet_01v8_lvt", 40, 0.5, 4, "vdd", "xf.xcmi.cm", "xf.xcmi.tail", "0"),
    ("cmi_pair_ref", "nfet_01v8_lvt", 40, 0.5, 4, "xf.xcmi.d2", "vicm", "xf.xcmi.tail", "0"),
    ("cmi_fold", "pfet_01v8", 67.5, 1, 9, "xf.xcmi.d2", "xf.xcmi.pf", "vdd", "vdd"),
    ("cmi_fold_ref", "nfet_01v8_lvt", 16, 2, 2, "xf.xcmi.pf", "ibp_cmi", "0", "0"),
]

FIXTURE = """\
* alabq signal-path headroom
* Written by scripts/headroom_deck.py; edit that script, not this file.
.include circuits/filter.sp
.param code=6

* supply and bias
vdd vdd 0 {vdd}
rcal calen 0 10k
xbias vdd 0 calen bias_ok ibn_bq ibp_nc ibp_cmo ibp_cmi ibp_rep vicm vstp vstn vrefn alabq_bias
xrep ibp_rep ibp_rep 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1
crefs vstp 0 50f
crefn vstn 0 50f
crefr vrefn 0 50f

* trim code from the bench
vt0 t0 0 {vdd*(code%2)}
vt1 t1 0 {vdd*(floor(code/2)%2)}
vt2 t2 0 {vdd*(floor(code/4)%2)}
vt3 t3 0 {vdd*(floor(code/8)%2)}

xf vdd 0 inp inn outp outn vocm vicm t0 t1 t2 t3 ibn_bq ibp_nc ibp_cmo ibp_cmi alabq_filter

* mixer
rs inp inn 1k
csp inp 0 1p
csn inn 0 1p

* next stage
xlp outp vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xln outn vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
.param vocm=1.0
vocm vocm 0 {vocm}

* Probe copies
* Each copy has its source grounded and gets the gate, drain and bulk voltages of
* its device from the first operating point. Its vdsat is then that device's own,
* read without the device names, which an extracted netlist renumbers.
"""


def main(out):
    lines = [FIXTURE]
    for name, model, width, length, fingers, *_ in DEVICES:
        lines.append(f"v{name}_g {name}_g 0 0")
        lines.append(f"v{name}_d {name}_d 0 0")
        lines.append(f"v{name}_b {name}_b 0 0")
        lines.append(f"x{name} {name}_d {name}_g 0 {name}_b sky130_fd_pr__{model} l={length} w={width} nf={fingers}")
    lines += ["", ".control", "set num_threads=1", "", "* operating point of the filter", "op"]
    for name, model, width, length, fingers, drain, gate, source, bulk in DEVICES:
        def node(net):
            return "0" if net == "0" else f"v({net})"
        lines.append(f"let {name}_vg = {node(gate)} - {node(source)}")
        lines.append(f"let {name}_vd = {node(drain)} - {node(source)}")
        lines.append(f"let {name}_vb = {node(bulk)} - {node(source)}")
    lines += ["", "* bias the probe copies"]
    for name, *_ in DEVICES:
        for terminal in ("g", "d", "b"):
            lines.append(f"alter v{name}_{terminal} = {name}_v{terminal}")
    lines += ["op", "", "* saturation margins in mV"]
    for index, (name, model, *_) in enumerate(DEVICES):
        probe = f"@m.x{name}.msky130_fd_pr__{model}"
        lines.append(f"let {name} = (abs(op1.{name}_vd) - abs({probe}[vdsat]))*1000")
    lines += ["", "* least margin", f"let margins = vector({len(DEVICES)})"]
    for index, (name, *_) in enumerate(DEVICES):
        lines.append(f"let margins[{index}] = {name}")
    lines += ["let least = vecmin(margins)"]
    for index in range(0, len(DEVICES), 4):
        lines.append("print " + " ".join(name for name, *_ in DEVICES[index:index + 4]))
    lines += ["let vin_cm = op1.v(inp)", "let vout_cm = op1.v(outp)", "print vin_cm vout_cm",
              'echo "min_margin_mv = $&least"', ".endc", ".end", ""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: headroom_deck.py OUTPUT", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1])
