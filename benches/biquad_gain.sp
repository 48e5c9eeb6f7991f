* alabq biquad: current gain at 20 MHz with ideal bias and common-mode loops
.param code=8

* supply, diode source reference and trim code
vdd vdd 0 {vdd}
ibq ibn_bq 0 20u
vt0 t0 0 {vdd*(code%2)}
vt1 t1 0 {vdd*(floor(code/2)%2)}
vt2 t2 0 {vdd*(floor(code/4)%2)}
vt3 t3 0 {vdd*(floor(code/8)%2)}

xbq vdd 0 inp inn outp outn vgo vgi ibn_bq t0 t1 t2 t3 alabq_biquad

* ideal common-mode loops in place of the two cmfb instances
* each is a gain of 100 from the common-mode error to the gate, so the loops settle within a few mV
bicm icm 0 v = (v(inp) + v(inn)) / 2
bocm ocm 0 v = (v(outp) + v(outn)) / 2
vvicm vicm 0 0.75
vgi0 gi0 0 0.9
vgo0 go0 0 0.9
egi vgi gi0 icm vicm 100
ego vgo go0 ocm vocm 100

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
vocm vocm 0 1.0

.control
set num_threads=1
op
echo "gain: inputs at $&v(inp) and $&v(inn) V, outputs at $&v(outp) and $&v(outn) V"
ac lin 1 20e6 20e6
let gain = db((i(vmp) - i(vmn)) / 2)
let gain20_db = gain
echo "gain20_db = $&gain20_db"
.endc
.end
