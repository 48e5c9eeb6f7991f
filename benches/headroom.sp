* alabq signal-path headroom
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
vocm vocm 0 {vocm}
.param vocm=1.0

.control
op
let cg = abs(@m.xf.xbq.xcgp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xf.xbq.xcgp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let diode_source = abs(@m.xf.xbq.xpdp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xf.xbq.xpdp.msky130_fd_pr__pfet_01v8[vdsat])
let output_source = abs(@m.xf.xbq.xpop.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xf.xbq.xpop.msky130_fd_pr__pfet_01v8[vdsat])
let input_sink = abs(@m.xf.xbq.xisp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xf.xbq.xisp.msky130_fd_pr__nfet_01v8[vdsat])
let ncap_pair = abs(@m.xf.xnc.xnp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xf.xnc.xnp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ncap_tail = abs(@m.xf.xnc.xtp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xf.xnc.xtp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let source_reference = abs(@m.xf.xbq.xnx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xf.xbq.xnx.msky130_fd_pr__nfet_01v8[vdsat])
let margins = vector(7)
let margins[0] = cg
let margins[1] = diode_source
let margins[2] = output_source
let margins[3] = input_sink
let margins[4] = ncap_pair
let margins[5] = ncap_tail
let margins[6] = source_reference
let least = vecmin(margins)*1000

print cg diode_source output_source input_sink ncap_pair ncap_tail source_reference
let vin_cm = v(inp)
let vout_cm = v(outp)
print vin_cm vout_cm
echo "min_margin_mv = $&least"
.endc
.end
