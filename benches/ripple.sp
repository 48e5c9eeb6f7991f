* alabq supply ripple rejection
.include circuits/filter.sp
.include circuits/channel.sp
.param code=8

* supply with a ripple source, logic held in reset
vdd vdd 0 dc {vdd} ac 0
vrst rstin 0 dc 0
xrstb rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* bench clock held low
vclk ckin 0 dc 0
xclkb ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* calibration path, sharing its bias with the filter
xcal vdd 0 clk rst_n cal_done trim0 trim1 trim2 trim3 ibn_bq ibp_nc ibp_cmo ibp_cmi vicm alabq_calpath
cwt0 trim0 0 60f
cwt1 trim1 0 60f
cwt2 trim2 0 60f
cwt3 trim3 0 60f

* filter at the middle code; the rejection moves little with the code
vt0 t0 0 {vdd*(code%2)}
vt1 t1 0 {vdd*(floor(code/2)%2)}
vt2 t2 0 {vdd*(floor(code/4)%2)}
vt3 t3 0 {vdd*(floor(code/8)%2)}
xf vdd 0 inp inn outp outn vocm vicm t0 t1 t2 t3 ibn_bq ibp_nc ibp_cmo ibp_cmi alabq_filter

* mixer
iin inn inp dc 0 ac 0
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

* A 10 uA signal against the differential current that 10 mV of ripple makes, referred
* to the input through the signal gain at the same frequency.
.control
let signal = 10e-6
let ripple = 10e-3

* signal gain, then ripple, at 1 MHz
alter @iin[acmag] = 1
ac lin 1 1meg 1meg
let gain1 = abs((i(vmp) - i(vmn))/2)
alter @iin[acmag] = 0
alter @vdd[acmag] = $&ripple
ac lin 1 1meg 1meg
let leak1 = abs((i(vmp) - i(vmn))/2) / ac1.gain1
alter @vdd[acmag] = 0

* the same at 20 MHz
alter @iin[acmag] = 1
ac lin 1 20meg 20meg
let gain20 = abs((i(vmp) - i(vmn))/2)
alter @iin[acmag] = 0
alter @vdd[acmag] = $&ripple
ac lin 1 20meg 20meg
let leak20 = abs((i(vmp) - i(vmn))/2) / ac3.gain20

* rejection in dB, and the input-referred ripple current in nA
let rejection1_db = db(const.signal / ac2.leak1)
let rejection20_db = db(const.signal / leak20)
let ripple1_na = ac2.leak1 * 1e9
let ripple20_na = leak20 * 1e9
print rejection1_db rejection20_db ripple1_na ripple20_na
.endc
.end
