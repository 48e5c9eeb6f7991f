* alabq model fit: filter and replica block runs
.include {header}
.include {netlist}
.include {root}/circuits/filter.sp

* .noise runs only on the sparse solver, and this line overrides the configuration's KLU
.option sparse
.param code=8 cal=0 tone=0 tdelay=0 vocm=1.0
.param rst_end=150n int_end=250n

vdd vdd 0 dc {vdd}

* bias, with the replica branch on only for the replica runs
vcal cal_en 0 dc {cal*vdd}
xbias vdd 0 cal_en bias_ok ibn_bq ibp_nc ibp_cmo ibp_cmi ibp_rep vicm vstp vstn vrefn alabq_bias
cwbq ibn_bq 0 40f
cwnc ibp_nc 0 40f
cwco ibp_cmo 0 40f
cwci ibp_cmi 0 40f
cwic vicm 0 40f

* trim from the bench
vt0 t0 0 {vdd*(code%2)}
vt1 t1 0 {vdd*(floor(code/2)%2)}
vt2 t2 0 {vdd*(floor(code/4)%2)}
vt3 t3 0 {vdd*(floor(code/8)%2)}
cwt0 t0 0 60f
cwt1 t1 0 60f
cwt2 t2 0 60f
cwt3 t3 0 60f

* filter
xf vdd 0 inp inn outp outn vocm vicm t0 t1 t2 t3 ibn_bq ibp_nc ibp_cmo ibp_cmi alabq_filter

* mixer: small signal, and two tones of 40 uA peak for the third-order term
iin inn inp dc 0 ac 1
iin1 inn inp dc 0 sin(0 {tone} 20meg {tdelay})
iin2 inn inp dc 0 sin(0 {tone} 25meg {tdelay})
rs inp inn 1k noisy=0
csp inp 0 1p
csn inn 0 1p

* next stage, with the pin currents sensed
vmp outp lp 0
vmn outn ln 0
xlp lp vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xln ln vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xclp lp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
xcln ln 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
vocm vocm 0 {vocm}

* differential pin current as a voltage for .noise
hp np 0 vmp 0.5
hn nn 0 vmn 0.5

* replica with its comparator as load, phases as the search drives them
* Precharge for three cycles, integrate for two with the chop in the second, then hold;
* the comparator would be clocked at 300 ns.
vrr rep_rst 0 pwl(0 {vdd} {rst_end} {vdd} {rst_end+0.2n} 0)
vri rep_int 0 pwl(0 0 {rst_end} 0 {rst_end+0.2n} {vdd} {int_end} {vdd} {int_end+0.2n} 0)
vrc rep_chop 0 pwl(0 0 {rst_end+50n} 0 {rst_end+50.2n} {vdd} {int_end} {vdd} {int_end+0.2n} 0)
vck cmp_clk 0 dc 0
xrep vdd 0 ibp_rep vstp vstn vrefn cal_en rep_rst rep_int rep_chop t0 t1 t2 t3 repp repn alabq_replica
xcmp vdd 0 repp repn cmp_clk cmp alabq_comparator
cwrr rep_rst 0 15f
cwri rep_int 0 15f
cwrc rep_chop 0 15f
cwcm cmp 0 10f

.control
set wr_singlescale

* filter response at every code
let codes = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  ac dec 100 1e6 2e9
  let gdb = db((i(vmp) - i(vmn))/2)
  set name = "ac_code{$c}.txt"
  wrdata $name gdb
  destroy all
end
echo "model: ac sweeps written"

* input noise at code 8
alterparam code = 8
reset
noise v(np, nn) iin dec 20 1e6 1e9
setplot noise1
wrdata noise_density.txt inoise_spectrum
destroy all
echo "model: noise written"

* two tones at code 8
* tighter tolerance for the tones only, so the products stand above the numerical floor
alterparam tone = 40u
alterparam tdelay = 10n
reset
option reltol=1e-4
tran 0.1n 310n 0 0.1n
let iout = (i(vmp) - i(vmn))/2
wrdata intermod.txt iout
destroy all
option reltol=1e-3
echo "model: tones run"

* replica after two integration periods at every code
alterparam tone = 0
alterparam cal = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  tran 0.2n 299n 0 0.2n
  let vdiff = v(repp) - v(repn)
  let last = length(vdiff) - 1
  let vend = vdiff[last]
  echo "replica_code$c = $&vend" >> replica.txt
  destroy all
end
echo "model: replica runs done"
.endc
.end
