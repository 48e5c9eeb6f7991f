* alabq supply power at rest
.include circuits/filter.sp
.include circuits/channel.sp

* supply ramp, reset held until it ends
vdd vdd 0 pwl(0 0 1u {vdd})
vrst rstin 0 pwl(0 0 1u 0 1.0002u {vdd})
xrstb rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* 20 MHz bench clock through a kit inverter
vclk ckin 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xclkb ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xch vdd 0 inp inn outp outn vocm clk rst_n cal_done alabq_channel
ccd cal_done 0 5f

* mixer, silent
rs inp inn 1k
csp inp 0 1p
csn inn 0 1p

* next stage
xlp outp vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xln outn vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
vocm vocm 0 1.0

* The clock keeps running, so the logic's clock load is part of the figure.
.control
set num_threads=1
tran 0.2n 4.6u 0 1n
meas tran vsup find v(vdd) at=4.5u
let half = vsup/2
meas tran t_done when v(cal_done)=$&half rise=1
let t_to = t_done + 1u
meas tran iavg avg i(vdd) from=$&t_done to=$&t_to

* code left by the search
meas tran b0 find v(xch.trim0) at=$&t_to
meas tran b1 find v(xch.trim1) at=$&t_to
meas tran b2 find v(xch.trim2) at=$&t_to
meas tran b3 find v(xch.trim3) at=$&t_to
let cal_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
let power_mw = -iavg*vsup*1e3
echo "power: cal_done at $&t_done s, code $&cal_code"
echo "cal_code = $&cal_code"
echo "power_mw = $&power_mw"
.endc
.end
