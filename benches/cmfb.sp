* alabq common-mode loop margins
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

* the filter of circuits/filter.sp, with a probe in each common-mode control line
xbq vdd 0 inp inn outp outn vgo_b vgi_b ibn_bq t0 t1 t2 t3 alabq_biquad
xnc vdd 0 inp inn ibp_nc t0 t1 t2 t3 alabq_ncap
xcmo vdd 0 outp outn vocm vgo_a ibp_cmo alabq_cmfb
xcmi vdd 0 inp inn vicm vgi_a ibp_cmi alabq_cmfb_in
cwip inp 0 30f
cwin inn 0 30f
cwop outp 0 30f
cwon outn 0 30f

* probes: series voltage and shunt current into the amplifier side
vpro vgo_b vgo_a dc 0 ac 0
ipro 0 vgo_a dc 0 ac 0
vpri vgi_b vgi_a dc 0 ac 0
ipri 0 vgi_a dc 0 ac 0

* mixer
rs inp inn 1k
csp inp 0 1p
csn inn 0 1p

* next stage, its current read through a zero source on each side
vlp outp loadp dc 0
vln outn loadn dc 0
xlp loadp vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xln loadn vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
.param vocm=1.0
vocm vocm 0 {vocm}

* Each loop is probed while the other stays closed, with its probes at zero.
.control
set wr_singlescale

* current into the next stage, out of each output
op
let load_p = i(vlp)
let load_n = i(vln)
print load_p load_n > cmfb_load.txt

* output loop
alter @vpro[acmag] = 1
ac dec 40 10 3e9
wrdata cmfb_output_v.txt v(vgo_a) v(vgo_b)
alter @vpro[acmag] = 0
alter @ipro[acmag] = 1
ac dec 40 10 3e9
let ifwd = -i(vpro)
wrdata cmfb_output_i.txt ifwd
alter @ipro[acmag] = 0

* input loop
alter @vpri[acmag] = 1
ac dec 40 10 3e9
wrdata cmfb_input_v.txt v(vgi_a) v(vgi_b)
alter @vpri[acmag] = 0
alter @ipri[acmag] = 1
ac dec 40 10 3e9
let ifwd = -i(vpri)
wrdata cmfb_input_i.txt ifwd
echo "cmfb: both loops probed"
.endc
.end
