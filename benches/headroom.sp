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

vcg_p_g cg_p_g 0 0
vcg_p_d cg_p_d 0 0
vcg_p_b cg_p_b 0 0
xcg_p cg_p_d cg_p_g 0 cg_p_b sky130_fd_pr__nfet_01v8_lvt l=0.25 w=600 nf=60
vcg_n_g cg_n_g 0 0
vcg_n_d cg_n_d 0 0
vcg_n_b cg_n_b 0 0
xcg_n cg_n_d cg_n_g 0 cg_n_b sky130_fd_pr__nfet_01v8_lvt l=0.25 w=600 nf=60
vdiode_source_p_g diode_source_p_g 0 0
vdiode_source_p_d diode_source_p_d 0 0
vdiode_source_p_b diode_source_p_b 0 0
xdiode_source_p diode_source_p_d diode_source_p_g 0 diode_source_p_b sky130_fd_pr__pfet_01v8 l=1 w=150 nf=20
vdiode_source_n_g diode_source_n_g 0 0
vdiode_source_n_d diode_source_n_d 0 0
vdiode_source_n_b diode_source_n_b 0 0
xdiode_source_n diode_source_n_d diode_source_n_g 0 diode_source_n_b sky130_fd_pr__pfet_01v8 l=1 w=150 nf=20
vinput_sink_p_g input_sink_p_g 0 0
vinput_sink_p_d input_sink_p_d 0 0
vinput_sink_p_b input_sink_p_b 0 0
xinput_sink_p input_sink_p_d input_sink_p_g 0 input_sink_p_b sky130_fd_pr__nfet_01v8 l=3 w=48 nf=12
vinput_sink_n_g input_sink_n_g 0 0
vinput_sink_n_d input_sink_n_d 0 0
vinput_sink_n_b input_sink_n_b 0 0
xinput_sink_n input_sink_n_d input_sink_n_g 0 input_sink_n_b sky130_fd_pr__nfet_01v8 l=3 w=48 nf=12
voutput_source_p_g output_source_p_g 0 0
voutput_source_p_d output_source_p_d 0 0
voutput_source_p_b output_source_p_b 0 0
xoutput_source_p output_source_p_d output_source_p_g 0 output_source_p_b sky130_fd_pr__pfet_01v8 l=0.5 w=525 nf=50
voutput_source_n_g output_source_n_g 0 0
voutput_source_n_d output_source_n_d 0 0
voutput_source_n_b output_source_n_b 0 0
xoutput_source_n output_source_n_d output_source_n_g 0 output_source_n_b sky130_fd_pr__pfet_01v8 l=0.5 w=525 nf=50
vfixed_source_g fixed_source_g 0 0
vfixed_source_d fixed_source_d 0 0
vfixed_source_b fixed_source_b 0 0
xfixed_source fixed_source_d fixed_source_g 0 fixed_source_b sky130_fd_pr__pfet_01v8 l=1 w=73 nf=8
vfixed_mirror_g fixed_mirror_g 0 0
vfixed_mirror_d fixed_mirror_d 0 0
vfixed_mirror_b fixed_mirror_b 0 0
xfixed_mirror fixed_mirror_d fixed_mirror_g 0 fixed_mirror_b sky130_fd_pr__nfet_01v8 l=1 w=30 nf=3
vloop_sink_g loop_sink_g 0 0
vloop_sink_d loop_sink_d 0 0
vloop_sink_b loop_sink_b 0 0
xloop_sink loop_sink_d loop_sink_g 0 loop_sink_b sky130_fd_pr__nfet_01v8 l=3 w=6 nf=2
vloop_mirror_g loop_mirror_g 0 0
vloop_mirror_d loop_mirror_d 0 0
vloop_mirror_b loop_mirror_b 0 0
xloop_mirror loop_mirror_d loop_mirror_g 0 loop_mirror_b sky130_fd_pr__pfet_01v8 l=1 w=40 nf=4
vncap_pair_p_g ncap_pair_p_g 0 0
vncap_pair_p_d ncap_pair_p_d 0 0
vncap_pair_p_b ncap_pair_p_b 0 0
xncap_pair_p ncap_pair_p_d ncap_pair_p_g 0 ncap_pair_p_b sky130_fd_pr__nfet_01v8_lvt l=0.25 w=540 nf=54
vncap_pair_n_g ncap_pair_n_g 0 0
vncap_pair_n_d ncap_pair_n_d 0 0
vncap_pair_n_b ncap_pair_n_b 0 0
xncap_pair_n ncap_pair_n_d ncap_pair_n_g 0 ncap_pair_n_b sky130_fd_pr__nfet_01v8_lvt l=0.25 w=540 nf=54
vncap_tail_p_g ncap_tail_p_g 0 0
vncap_tail_p_d ncap_tail_p_d 0 0
vncap_tail_p_b ncap_tail_p_b 0 0
xncap_tail_p ncap_tail_p_d ncap_tail_p_g 0 ncap_tail_p_b sky130_fd_pr__nfet_01v8_lvt l=1 w=360 nf=36
vncap_tail_n_g ncap_tail_n_g 0 0
vncap_tail_n_d ncap_tail_n_d 0 0
vncap_tail_n_b ncap_tail_n_b 0 0
xncap_tail_n ncap_tail_n_d ncap_tail_n_g 0 ncap_tail_n_b sky130_fd_pr__nfet_01v8_lvt l=1 w=360 nf=36
vcmo_tail_g cmo_tail_g 0 0
vcmo_tail_d cmo_tail_d 0 0
vcmo_tail_b cmo_tail_b 0 0
xcmo_tail cmo_tail_d cmo_tail_g 0 cmo_tail_b sky130_fd_pr__nfet_01v8_lvt l=2 w=8 nf=1
vcmo_pair_sense_g cmo_pair_sense_g 0 0
vcmo_pair_sense_d cmo_pair_sense_d 0 0
vcmo_pair_sense_b cmo_pair_sense_b 0 0
xcmo_pair_sense cmo_pair_sense_d cmo_pair_sense_g 0 cmo_pair_sense_b sky130_fd_pr__nfet_01v8_lvt l=2 w=80 nf=8
vcmo_pair_ref_g cmo_pair_ref_g 0 0
vcmo_pair_ref_d cmo_pair_ref_d 0 0
vcmo_pair_ref_b cmo_pair_ref_b 0 0
xcmo_pair_ref cmo_pair_ref_d cmo_pair_ref_g 0 cmo_pair_ref_b sky130_fd_pr__nfet_01v8_lvt l=2 w=80 nf=8
vcmo_fold_sense_g cmo_fold_sense_g 0 0
vcmo_fold_sense_d cmo_fold_sense_d 0 0
vcmo_fold_sense_b cmo_fold_sense_b 0 0
xcmo_fold_sense cmo_fold_sense_d cmo_fold_sense_g 0 cmo_fold_sense_b sky130_fd_pr__pfet_01v8 l=3 w=32 nf=4
vcmo_fold_ref_g cmo_fold_ref_g 0 0
vcmo_fold_ref_d cmo_fold_ref_d 0 0
vcmo_fold_ref_b cmo_fold_ref_b 0 0
xcmo_fold_ref cmo_fold_ref_d cmo_fold_ref_g 0 cmo_fold_ref_b sky130_fd_pr__pfet_01v8 l=3 w=32 nf=4
vcmo_fold_bias_g cmo_fold_bias_g 0 0
vcmo_fold_bias_d cmo_fold_bias_d 0 0
vcmo_fold_bias_b cmo_fold_bias_b 0 0
xcmo_fold_bias cmo_fold_bias_d cmo_fold_bias_g 0 cmo_fold_bias_b sky130_fd_pr__nfet_01v8_lvt l=2 w=6 nf=1
vcmo_mirror_g cmo_mirror_g 0 0
vcmo_mirror_d cmo_mirror_d 0 0
vcmo_mirror_b cmo_mirror_b 0 0
xcmo_mirror cmo_mirror_d cmo_mirror_g 0 cmo_mirror_b sky130_fd_pr__nfet_01v8 l=8 w=2 nf=1
vcmi_tail_g cmi_tail_g 0 0
vcmi_tail_d cmi_tail_d 0 0
vcmi_tail_b cmi_tail_b 0 0
xcmi_tail cmi_tail_d cmi_tail_g 0 cmi_tail_b sky130_fd_pr__nfet_01v8_lvt l=2 w=32 nf=4
vcmi_pair_sense_g cmi_pair_sense_g 0 0
vcmi_pair_sense_d cmi_pair_sense_d 0 0
vcmi_pair_sense_b cmi_pair_sense_b 0 0
xcmi_pair_sense cmi_pair_sense_d cmi_pair_sense_g 0 cmi_pair_sense_b sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=4
vcmi_pair_ref_g cmi_pair_ref_g 0 0
vcmi_pair_ref_d cmi_pair_ref_d 0 0
vcmi_pair_ref_b cmi_pair_ref_b 0 0
xcmi_pair_ref cmi_pair_ref_d cmi_pair_ref_g 0 cmi_pair_ref_b sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=4
vcmi_fold_g cmi_fold_g 0 0
vcmi_fold_d cmi_fold_d 0 0
vcmi_fold_b cmi_fold_b 0 0
xcmi_fold cmi_fold_d cmi_fold_g 0 cmi_fold_b sky130_fd_pr__pfet_01v8 l=1 w=67.5 nf=9
vcmi_fold_ref_g cmi_fold_ref_g 0 0
vcmi_fold_ref_d cmi_fold_ref_d 0 0
vcmi_fold_ref_b cmi_fold_ref_b 0 0
xcmi_fold_ref cmi_fold_ref_d cmi_fold_ref_g 0 cmi_fold_ref_b sky130_fd_pr__nfet_01v8_lvt l=2 w=16 nf=2

.control
set num_threads=1

* operating point of the filter
op
let cg_p_vg = v(xf.xbq.gp) - v(inp)
let cg_p_vd = v(outp) - v(inp)
let cg_p_vb = v(inp) - v(inp)
let cg_n_vg = v(xf.xbq.gn) - v(inn)
let cg_n_vd = v(outn) - v(inn)
let cg_n_vb = v(inn) - v(inn)
let diode_source_p_vg = v(ibn_bq) - v(vdd)
let diode_source_p_vd = v(xf.xbq.gp) - v(vdd)
let diode_source_p_vb = v(vdd) - v(vdd)
let diode_source_n_vg = v(ibn_bq) - v(vdd)
let diode_source_n_vd = v(xf.xbq.gn) - v(vdd)
let diode_source_n_vb = v(vdd) - v(vdd)
let input_sink_p_vg = v(xf.vgi) - 0
let input_sink_p_vd = v(inp) - 0
let input_sink_p_vb = 0 - 0
let input_sink_n_vg = v(xf.vgi) - 0
let input_sink_n_vd = v(inn) - 0
let input_sink_n_vb = 0 - 0
let output_source_p_vg = v(xf.xbq.vgx) - v(xf.xbq.sop)
let output_source_p_vd = v(outp) - v(xf.xbq.sop)
let output_source_p_vb = v(vdd) - v(xf.xbq.sop)
let output_source_n_vg = v(xf.xbq.vgx) - v(xf.xbq.son)
let output_source_n_vd = v(outn) - v(xf.xbq.son)
let output_source_n_vb = v(vdd) - v(xf.xbq.son)
let fixed_source_vg = v(ibn_bq) - v(vdd)
let fixed_source_vd = v(xf.xbq.fx) - v(vdd)
let fixed_source_vb = v(vdd) - v(vdd)
let fixed_mirror_vg = v(xf.xbq.fx) - 0
let fixed_mirror_vd = v(xf.xbq.vgx) - 0
let fixed_mirror_vb = 0 - 0
let loop_sink_vg = v(xf.vgo) - 0
let loop_sink_vd = v(xf.xbq.pb) - 0
let loop_sink_vb = 0 - 0
let loop_mirror_vg = v(xf.xbq.pb) - v(vdd)
let loop_mirror_vd = v(xf.xbq.vgx) - v(vdd)
let loop_mirror_vb = v(vdd) - v(vdd)
let ncap_pair_p_vg = v(inn) - v(xf.xnc.sp)
let ncap_pair_p_vd = v(inp) - v(xf.xnc.sp)
let ncap_pair_p_vb = v(xf.xnc.sp) - v(xf.xnc.sp)
let ncap_pair_n_vg = v(inp) - v(xf.xnc.sn)
let ncap_pair_n_vd = v(inn) - v(xf.xnc.sn)
let ncap_pair_n_vb = v(xf.xnc.sn) - v(xf.xnc.sn)
let ncap_tail_p_vg = v(ibp_nc) - 0
let ncap_tail_p_vd = v(xf.xnc.sp) - 0
let ncap_tail_p_vb = 0 - 0
let ncap_tail_n_vg = v(ibp_nc) - 0
let ncap_tail_n_vd = v(xf.xnc.sn) - 0
let ncap_tail_n_vb = 0 - 0
let cmo_tail_vg = v(ibp_cmo) - 0
let cmo_tail_vd = v(xf.xcmo.tail) - 0
let cmo_tail_vb = 0 - 0
let cmo_pair_sense_vg = v(xf.xcmo.cm) - v(xf.xcmo.tail)
let cmo_pair_sense_vd = v(xf.xcmo.d1) - v(xf.xcmo.tail)
let cmo_pair_sense_vb = 0 - v(xf.xcmo.tail)
let cmo_pair_ref_vg = v(vocm) - v(xf.xcmo.tail)
let cmo_pair_ref_vd = v(xf.vgo) - v(xf.xcmo.tail)
let cmo_pair_ref_vb = 0 - v(xf.xcmo.tail)
let cmo_fold_sense_vg = v(xf.xcmo.pf) - v(vdd)
let cmo_fold_sense_vd = v(xf.xcmo.d1) - v(vdd)
let cmo_fold_sense_vb = v(vdd) - v(vdd)
let cmo_fold_ref_vg = v(xf.xcmo.pf) - v(vdd)
let cmo_fold_ref_vd = v(xf.vgo) - v(vdd)
let cmo_fold_ref_vb = v(vdd) - v(vdd)
let cmo_fold_bias_vg = v(ibp_cmo) - 0
let cmo_fold_bias_vd = v(xf.xcmo.pf) - 0
let cmo_fold_bias_vb = 0 - 0
let cmo_mirror_vg = v(xf.xcmo.m1) - 0
let cmo_mirror_vd = v(xf.vgo) - 0
let cmo_mirror_vb = 0 - 0
let cmi_tail_vg = v(ibp_cmi) - 0
let cmi_tail_vd = v(xf.xcmi.tail) - 0
let cmi_tail_vb = 0 - 0
let cmi_pair_sense_vg = v(xf.xcmi.cm) - v(xf.xcmi.tail)
let cmi_pair_sense_vd = v(vdd) - v(xf.xcmi.tail)
let cmi_pair_sense_vb = 0 - v(xf.xcmi.tail)
let cmi_pair_ref_vg = v(vicm) - v(xf.xcmi.tail)
let cmi_pair_ref_vd = v(xf.xcmi.d2) - v(xf.xcmi.tail)
let cmi_pair_ref_vb = 0 - v(xf.xcmi.tail)
let cmi_fold_vg = v(xf.xcmi.pf) - v(vdd)
let cmi_fold_vd = v(xf.xcmi.d2) - v(vdd)
let cmi_fold_vb = v(vdd) - v(vdd)
let cmi_fold_ref_vg = v(ibp_cmi) - 0
let cmi_fold_ref_vd = v(xf.xcmi.pf) - 0
let cmi_fold_ref_vb = 0 - 0

* bias the probe copies
alter vcg_p_g = cg_p_vg
alter vcg_p_d = cg_p_vd
alter vcg_p_b = cg_p_vb
alter vcg_n_g = cg_n_vg
alter vcg_n_d = cg_n_vd
alter vcg_n_b = cg_n_vb
alter vdiode_source_p_g = diode_source_p_vg
alter vdiode_source_p_d = diode_source_p_vd
alter vdiode_source_p_b = diode_source_p_vb
alter vdiode_source_n_g = diode_source_n_vg
alter vdiode_source_n_d = diode_source_n_vd
alter vdiode_source_n_b = diode_source_n_vb
alter vinput_sink_p_g = input_sink_p_vg
alter vinput_sink_p_d = input_sink_p_vd
alter vinput_sink_p_b = input_sink_p_vb
alter vinput_sink_n_g = input_sink_n_vg
alter vinput_sink_n_d = input_sink_n_vd
alter vinput_sink_n_b = input_sink_n_vb
alter voutput_source_p_g = output_source_p_vg
alter voutput_source_p_d = output_source_p_vd
alter voutput_source_p_b = output_source_p_vb
alter voutput_source_n_g = output_source_n_vg
alter voutput_source_n_d = output_source_n_vd
alter voutput_source_n_b = output_source_n_vb
alter vfixed_source_g = fixed_source_vg
alter vfixed_source_d = fixed_source_vd
alter vfixed_source_b = fixed_source_vb
alter vfixed_mirror_g = fixed_mirror_vg
alter vfixed_mirror_d = fixed_mirror_vd
alter vfixed_mirror_b = fixed_mirror_vb
alter vloop_sink_g = loop_sink_vg
alter vloop_sink_d = loop_sink_vd
alter vloop_sink_b = loop_sink_vb
alter vloop_mirror_g = loop_mirror_vg
alter vloop_mirror_d = loop_mirror_vd
alter vloop_mirror_b = loop_mirror_vb
alter vncap_pair_p_g = ncap_pair_p_vg
alter vncap_pair_p_d = ncap_pair_p_vd
alter vncap_pair_p_b = ncap_pair_p_vb
alter vncap_pair_n_g = ncap_pair_n_vg
alter vncap_pair_n_d = ncap_pair_n_vd
alter vncap_pair_n_b = ncap_pair_n_vb
alter vncap_tail_p_g = ncap_tail_p_vg
alter vncap_tail_p_d = ncap_tail_p_vd
alter vncap_tail_p_b = ncap_tail_p_vb
alter vncap_tail_n_g = ncap_tail_n_vg
alter vncap_tail_n_d = ncap_tail_n_vd
alter vncap_tail_n_b = ncap_tail_n_vb
alter vcmo_tail_g = cmo_tail_vg
alter vcmo_tail_d = cmo_tail_vd
alter vcmo_tail_b = cmo_tail_vb
alter vcmo_pair_sense_g = cmo_pair_sense_vg
alter vcmo_pair_sense_d = cmo_pair_sense_vd
alter vcmo_pair_sense_b = cmo_pair_sense_vb
alter vcmo_pair_ref_g = cmo_pair_ref_vg
alter vcmo_pair_ref_d = cmo_pair_ref_vd
alter vcmo_pair_ref_b = cmo_pair_ref_vb
alter vcmo_fold_sense_g = cmo_fold_sense_vg
alter vcmo_fold_sense_d = cmo_fold_sense_vd
alter vcmo_fold_sense_b = cmo_fold_sense_vb
alter vcmo_fold_ref_g = cmo_fold_ref_vg
alter vcmo_fold_ref_d = cmo_fold_ref_vd
alter vcmo_fold_ref_b = cmo_fold_ref_vb
alter vcmo_fold_bias_g = cmo_fold_bias_vg
alter vcmo_fold_bias_d = cmo_fold_bias_vd
alter vcmo_fold_bias_b = cmo_fold_bias_vb
alter vcmo_mirror_g = cmo_mirror_vg
alter vcmo_mirror_d = cmo_mirror_vd
alter vcmo_mirror_b = cmo_mirror_vb
alter vcmi_tail_g = cmi_tail_vg
alter vcmi_tail_d = cmi_tail_vd
alter vcmi_tail_b = cmi_tail_vb
alter vcmi_pair_sense_g = cmi_pair_sense_vg
alter vcmi_pair_sense_d = cmi_pair_sense_vd
alter vcmi_pair_sense_b = cmi_pair_sense_vb
alter vcmi_pair_ref_g = cmi_pair_ref_vg
alter vcmi_pair_ref_d = cmi_pair_ref_vd
alter vcmi_pair_ref_b = cmi_pair_ref_vb
alter vcmi_fold_g = cmi_fold_vg
alter vcmi_fold_d = cmi_fold_vd
alter vcmi_fold_b = cmi_fold_vb
alter vcmi_fold_ref_g = cmi_fold_ref_vg
alter vcmi_fold_ref_d = cmi_fold_ref_vd
alter vcmi_fold_ref_b = cmi_fold_ref_vb
op

* saturation margins in mV
let cg_p = (abs(op1.cg_p_vd) - abs(@m.xcg_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let cg_n = (abs(op1.cg_n_vd) - abs(@m.xcg_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let diode_source_p = (abs(op1.diode_source_p_vd) - abs(@m.xdiode_source_p.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let diode_source_n = (abs(op1.diode_source_n_vd) - abs(@m.xdiode_source_n.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let input_sink_p = (abs(op1.input_sink_p_vd) - abs(@m.xinput_sink_p.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let input_sink_n = (abs(op1.input_sink_n_vd) - abs(@m.xinput_sink_n.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let output_source_p = (abs(op1.output_source_p_vd) - abs(@m.xoutput_source_p.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let output_source_n = (abs(op1.output_source_n_vd) - abs(@m.xoutput_source_n.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let fixed_source = (abs(op1.fixed_source_vd) - abs(@m.xfixed_source.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let fixed_mirror = (abs(op1.fixed_mirror_vd) - abs(@m.xfixed_mirror.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let loop_sink = (abs(op1.loop_sink_vd) - abs(@m.xloop_sink.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let loop_mirror = (abs(op1.loop_mirror_vd) - abs(@m.xloop_mirror.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let ncap_pair_p = (abs(op1.ncap_pair_p_vd) - abs(@m.xncap_pair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let ncap_pair_n = (abs(op1.ncap_pair_n_vd) - abs(@m.xncap_pair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let ncap_tail_p = (abs(op1.ncap_tail_p_vd) - abs(@m.xncap_tail_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let ncap_tail_n = (abs(op1.ncap_tail_n_vd) - abs(@m.xncap_tail_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let cmo_tail = (abs(op1.cmo_tail_vd) - abs(@m.xcmo_tail.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let cmo_pair_sense = (abs(op1.cmo_pair_sense_vd) - abs(@m.xcmo_pair_sense.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let cmo_pair_ref = (abs(op1.cmo_pair_ref_vd) - abs(@m.xcmo_pair_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let cmo_fold_sense = (abs(op1.cmo_fold_sense_vd) - abs(@m.xcmo_fold_sense.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let cmo_fold_ref = (abs(op1.cmo_fold_ref_vd) - abs(@m.xcmo_fold_ref.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let cmo_fold_bias = (abs(op1.cmo_fold_bias_vd) - abs(@m.xcmo_fold_bias.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let cmo_mirror = (abs(op1.cmo_mirror_vd) - abs(@m.xcmo_mirror.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let cmi_tail = (abs(op1.cmi_tail_vd) - abs(@m.xcmi_tail.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let cmi_pair_sense = (abs(op1.cmi_pair_sense_vd) - abs(@m.xcmi_pair_sense.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let cmi_pair_ref = (abs(op1.cmi_pair_ref_vd) - abs(@m.xcmi_pair_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let cmi_fold = (abs(op1.cmi_fold_vd) - abs(@m.xcmi_fold.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let cmi_fold_ref = (abs(op1.cmi_fold_ref_vd) - abs(@m.xcmi_fold_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000

* least margin
let margins = vector(28)
let margins[0] = cg_p
let margins[1] = cg_n
let margins[2] = diode_source_p
let margins[3] = diode_source_n
let margins[4] = input_sink_p
let margins[5] = input_sink_n
let margins[6] = output_source_p
let margins[7] = output_source_n
let margins[8] = fixed_source
let margins[9] = fixed_mirror
let margins[10] = loop_sink
let margins[11] = loop_mirror
let margins[12] = ncap_pair_p
let margins[13] = ncap_pair_n
let margins[14] = ncap_tail_p
let margins[15] = ncap_tail_n
let margins[16] = cmo_tail
let margins[17] = cmo_pair_sense
let margins[18] = cmo_pair_ref
let margins[19] = cmo_fold_sense
let margins[20] = cmo_fold_ref
let margins[21] = cmo_fold_bias
let margins[22] = cmo_mirror
let margins[23] = cmi_tail
let margins[24] = cmi_pair_sense
let margins[25] = cmi_pair_ref
let margins[26] = cmi_fold
let margins[27] = cmi_fold_ref
let least = vecmin(margins)
print cg_p cg_n diode_source_p diode_source_n
print input_sink_p input_sink_n output_source_p output_source_n
print fixed_source fixed_mirror loop_sink loop_mirror
print ncap_pair_p ncap_pair_n ncap_tail_p ncap_tail_n
print cmo_tail cmo_pair_sense cmo_pair_ref cmo_fold_sense
print cmo_fold_ref cmo_fold_bias cmo_mirror cmi_tail
print cmi_pair_sense cmi_pair_ref cmi_fold cmi_fold_ref
let vin_cm = op1.v(inp)
let vout_cm = op1.v(outp)
print vin_cm vout_cm
echo "min_margin_mv = $&least"
.endc
.end
