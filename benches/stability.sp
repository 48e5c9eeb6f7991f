* alabq negative-capacitance stability
.include circuits/filter.sp
.param code=0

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

* mixer with its LO off: the capacitance stays, the resistance goes
iin inn inp dc 0 ac 1
csp inp 0 1p
csn inn 0 1p

* next stage
xlp outp vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xln outn vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
.param vocm=1.0
vocm vocm 0 {vocm}

.control
set wr_singlescale
foreach c 0 5 10 15
  alterparam code=$c
  reset
  ac dec 40 1e6 10e9
  let vin = v(inp) - v(inn)
  let iin = 1 + 0*vin
  wrdata admittance_code{$c}.txt iin vin
  echo "stability: code $c done"
end
.endc
.end
