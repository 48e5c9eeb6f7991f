* alabq calibrated response
.include circuits/filter.sp
.include circuits/channel.sp
.param code=8 vstart=0 tramp=0.2u trst=0.2u

* supply ramp, reset held until it ends; the ramp is short because no start-up is measured here
vdd vdd 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
vrst rstin 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
xrstb rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* 20 MHz bench clock through a kit inverter
vclk ckin 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xclkb ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* calibration path, sharing its bias with the filter
xcal vdd 0 clk rst_n cal_done trim0 trim1 trim2 trim3 ibn_bq ibp_nc ibp_cmo ibp_cmi vicm alabq_calpath
cwt0 trim0 0 60f
cwt1 trim1 0 60f
cwt2 trim2 0 60f
cwt3 trim3 0 60f

* filter trim from the bench, set to the calibrated code after the search
vt0 t0 0 {vdd*(code%2)}
vt1 t1 0 {vdd*(floor(code/2)%2)}
vt2 t2 0 {vdd*(floor(code/4)%2)}
vt3 t3 0 {vdd*(floor(code/8)%2)}
xf vdd 0 inp inn outp outn vocm vicm t0 t1 t2 t3 ibn_bq ibp_nc ibp_cmo ibp_cmi alabq_filter

* mixer
iin inn inp dc 0 ac 1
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
vocm vocm 0 {vocm}
.param vocm=1.0

.control
set wr_singlescale

* run the search, ending 50 ns after cal_done rises
stop when v(cal_done) > 1.2
tran 0.2n 4.2u 0 1n
let search_last = time[length(time)-1]
if search_last < 4.1e-6
  let stop_time = search_last + 50e-9
  set stop_time = $&stop_time
  delete all
  stop when time > $stop_time
  resume
end
let last = length(time)-1
let vsup = v(vdd)[last]
let done = v(cal_done)[last]
let b0 = v(trim0)[last]
let b1 = v(trim1)[last]
let b2 = v(trim2)[last]
let b3 = v(trim3)[last]
let search_us = time[last]*1e6
let half = vsup/2
let cal_done_ok = done gt half
let cal_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
set calibrated = $&cal_done_ok
meas tran release when v(rst_n)=$&half rise=1
let release_us = release*1e6
echo "response: search ended with code $&cal_code, cal_done $&cal_done_ok, at $&search_us us, reset released at $&release_us us"
echo "cal_code = $&cal_code"
echo "cal_done = $&cal_done_ok"

* hold the filter at the code, supply steady, logic in reset
alterparam code = $&cal_code
alterparam vstart = $&vsup
alterparam trst = 1
reset
ac dec 100 1e6 2e9
let gdb = db((i(vmp) - i(vmn))/2)
if $calibrated
  wrdata response_cal.txt gdb
end

* uncalibrated, mid code
alterparam code = 8
reset
ac dec 100 1e6 2e9
let gdb = db((i(vmp) - i(vmn))/2)
wrdata response_mid.txt gdb
echo "response: ac sweeps written"
.endc
.end
