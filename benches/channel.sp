* alabq whole channel
.include circuits/filter.sp
.include circuits/channel.sp
.param tramp=1u tstart={tramp+3.5u}

* ramp time, read back by the control script
vtr tramp_value 0 {tramp}
rtr tramp_value 0 1meg

* supply ramp, reset held until it ends
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrst rstin 0 pwl(0 0 {tramp} 0 {tramp+0.2n} {vdd})
xrstb rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* 20 MHz bench clock through a kit inverter
vclk ckin 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xclkb ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xch vdd 0 inp inn outp outn vocm clk rst_n cal_done alabq_channel
ccd cal_done 0 5f

* mixer: a 20 MHz tone of 40 uA and a 150 MHz tone of 10 uA once the search is over
vms srcp inp 0
iin1 inn srcp dc 0 sin(0 40u 20meg {tstart})
iin2 inn srcp dc 0 sin(0 10u 150meg {tstart})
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

* length of the run from the ramp time
op
let t_end = v(tramp_value) + 3.5u + 0.62u
set t_stop = $&t_end
tran 0.2n $t_stop 0 0.5n

* state at the start of the tones
let t_ramp = vecmax(v(tramp_value))
let t_tone = t_ramp + 3.5u
let t_check = t_tone - 10n
meas tran vsup find v(vdd) at=$&t_check
meas tran done find v(cal_done) at=$&t_check
meas tran b0 find v(xch.trim0) at=$&t_check
meas tran b1 find v(xch.trim1) at=$&t_check
meas tran b2 find v(xch.trim2) at=$&t_check
meas tran b3 find v(xch.trim3) at=$&t_check
let half = vsup/2
let cal_done_ok = done gt half
let cal_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
meas tran t_done when v(cal_done)=$&half rise=1
let done_us = (t_done - t_ramp)*1e6
echo "channel: search ended with code $&cal_code, cal_done $&cal_done_ok, $&done_us us after the ramp"
echo "cal_code = $&cal_code"
echo "cal_done_us = $&done_us"
let t_window = t_tone + 0.4u
let iout = (i(vmp) - i(vmn))/2
let isrc = i(vms)
wrdata channel.txt isrc iout
let cal_done = cal_done_ok
let tone_start = t_window
print cal_done cal_code tone_start > channel_state.txt
.endc
.end
