* alabq kicked input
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

* mixer: 100 uA for 1 ns into its own 1 kOhm and 1 pF
iin inn inp dc 0 pwl(0 0 10n 0 10.1n 100u 11n 100u 11.1n 0)
rs inp inn 1k
csp inp 0 1p
csn inn 0 1p

* next stage, with the pin currents sensed
vmp outp lp 0
vmn outn ln 0
xlp lp vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xln ln vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xclp lp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
xcln ln 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
.param vocm=1.0
vocm vocm 0 {vocm}

.control
set wr_singlescale
foreach c 0 15
  alterparam code=$c
  reset
  tran 0.02n 120n 0 0.05n
  let iout = (i(vmp) - i(vmn))/2
  wrdata kick_code{$c}.txt iout
  echo "kick: code $c done"
end
.endc
.end
