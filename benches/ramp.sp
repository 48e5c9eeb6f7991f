* alabq calibration after a slow supply ramp
.include circuits/channel.sp
.param tramp=100u

* supply ramp; rst_n follows once vdd passes 1.4 V
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrst rstin 0 pwl(0 0 {tramp*1.4/vdd} 0 {tramp*1.4/vdd+0.2n} {vdd})
xrstb rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* 20 MHz bench clock through a kit inverter, running from the start
vclk ckin 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xclkb ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* ramp and release times, read back by the control script
vtr tramp_value 0 {tramp}
rtr tramp_value 0 1meg
vtl release_value 0 {tramp*1.4/vdd}
rtl release_value 0 1meg

* calibration path alone
xcal vdd 0 clk rst_n cal_done trim0 trim1 trim2 trim3 ibn_bq ibp_nc ibp_cmo ibp_cmi vicm alabq_calpath
cwt0 trim0 0 60f
cwt1 trim1 0 60f
cwt2 trim2 0 60f
cwt3 trim3 0 60f
ccd cal_done 0 5f

* the filter's bias inputs: diodes like its mirror references
xld_bq ibn_bq ibn_bq vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xld_nc ibp_nc ibp_nc 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xld_cmo ibp_cmo ibp_cmo 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xld_cmi ibp_cmi ibp_cmi 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
cvicm vicm 0 40f

.control
set num_threads=1

* run until 50 ns after cal_done, or 8 us past the ramp
op
let t_ramp = v(tramp_value)
let t_release = v(release_value)
let t_end = t_ramp + 8e-6
let t_late = t_ramp + 7.9e-6
set t_end = $&t_end
stop when v(cal_done) > 1.2
tran 1n $t_end 0 5n
let search_last = time[length(time)-1]
if search_last < op1.t_late
  let stop_time = search_last + 50e-9
  set stop_time = $&stop_time
  delete all
  stop when time > $stop_time
  resume
end

* code and times
let last = length(time)-1
let half = v(vdd)[last]/2
let cal_done_ok = v(cal_done)[last] gt half
let cal_code = (v(trim0)[last] gt half) + 2*(v(trim1)[last] gt half) + 4*(v(trim2)[last] gt half) + 8*(v(trim3)[last] gt half)
meas tran t_ok when v(xcal.bias_ok)=0.9 rise=last
meas tran t_done when v(cal_done)=0.9 rise=1
let release_us = op1.t_release*1e6
let bias_ok_us = t_ok*1e6
let done_after_ramp_us = (t_done - op1.t_ramp)*1e6
echo "ramp: rst_n released at $&release_us us, bias_ok last rose at $&bias_ok_us us"
echo "ramp: cal_done $&cal_done_ok, code $&cal_code, $&done_after_ramp_us us after the ramp"
echo "cal_code = $&cal_code"
echo "cal_done = $&cal_done_ok"
echo "done_after_ramp_us = $&done_after_ramp_us"
.endc
.end
