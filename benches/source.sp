* alabq mixer source range
.include circuits/filter.sp
.include circuits/channel.sp
.param code=8 vstart=0 tramp=1u trst=1u

* .noise runs only on the sparse solver, and this line overrides the configuration's KLU
.option sparse

* supply ramp, reset held until it ends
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

* mixer: resistance and capacitance swept, noiseless resistance for .noise
.param rsrc=1k csrc=1p tone=0 tdelay=0 kick=0
iin inn inp dc 0 ac 1
it1 inn inp dc 0 sin(0 {tone} 20meg {tdelay})
it2 inn inp dc 0 sin(0 {tone} 25meg {tdelay})
ik inn inp dc 0 pwl(0 0 10n 0 10.1n {kick} 11n {kick} 11.1n 0)
rs inp inn {rsrc} noisy=0
csp inp 0 {csrc}
csn inn 0 {csrc}

* next stage, with the pin currents sensed
vmp outp lp 0
vmn outn ln 0
xlp lp vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xln ln vocm 0 sky130_fd_pr__res_high_po w=2.85 l=3.13 m=1
xclp lp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
xcln ln 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
.param vocm=1.0
vocm vocm 0 {vocm}

* differential pin current as a voltage for .noise
hp np 0 vmp 0.5
hn nn 0 vmn 0.5

.control
set wr_singlescale
set num_threads=1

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
let half = vsup/2
let cal_done_ok = v(cal_done)[last] gt half
let cal_code = (v(trim0)[last] gt half) + 2*(v(trim1)[last] gt half) + 4*(v(trim2)[last] gt half) + 8*(v(trim3)[last] gt half)
echo "source: search ended with code $&cal_code, cal_done $&cal_done_ok"
echo "cal_code = $&cal_code"
echo "cal_done = $&cal_done_ok"
set calibrated = $&cal_done_ok
if $calibrated = 0
  quit 1
end

* hold the filter at the code, supply steady, logic in reset
alterparam code = $&cal_code
alterparam vstart = $&vsup
alterparam trst = 1

* sweep the source
foreach rsv 500 1000 2000 4000
  foreach csv 0.5p 1p 2p
    alterparam rsrc = $rsv
    alterparam csrc = $csv
    alterparam tone = 0
    alterparam kick = 0
    reset
    ac dec 50 1e6 2e9
    let gdb = db((i(vmp) - i(vmn))/2)
    wrdata source_r{$rsv}_c{$csv}_ac.txt gdb
    noise v(np, nn) iin lin 1 10e6 10e6
    let in_pa = inoise_spectrum*1e12
    echo "$rsv $csv $&in_pa" >> source_noise.txt
    alterparam kick = 100u
    reset
    tran 0.02n 120n 0 0.05n
    let iout = (i(vmp) - i(vmn))/2
    wrdata source_r{$rsv}_c{$csv}_kick.txt iout
    alterparam kick = 0
    alterparam tone = 40u
    alterparam tdelay = 10n
    reset
    option reltol=1e-4
    tran 0.1n 410n 0 0.1n
    option reltol=1e-3
    let iout = (i(vmp) - i(vmn))/2
    wrdata source_r{$rsv}_c{$csv}_tones.txt iout
    echo "source: rs $rsv ohm, cs $csv pF done"
  end
end
.endc
.end
