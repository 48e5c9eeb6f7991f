alabq bias start-up

* supply
* Run 1 ramps vdd from 0 in 1 us. Run 2 (second = 1) starts at vdd with the core held
* in its zero-current state by the .ic line, as after a slow chip supply ramp.
.param second=0
vsup vdd 0 pwl(0 {second*vdd} 1u {vdd} 21u {vdd})

* core current held down
* Run 3 (hold = 1) pushes a current into the core resistor that falls from 30 uA to 0 over
* 15 us. The core then carries roughly its settled current less this one, so its current
* rises slowly through the trip point of bias_ok.
.param hold=0
ihold vdd xbias.src pwl(0 {hold*30u} 15u 0 20u 0)

xbias vdd 0 cal_en bias_ok ibn_bq ibp_nc ibp_cmo ibp_cmi ibp_rep vicm vstp vstn vrefn alabq_bias

* calibration off
rcal cal_en 0 10k

* next stages
xld_bq ibn_bq ibn_bq vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
vsense ibp_nc nc_in 0
xld_nc nc_in nc_in 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xld_cmo ibp_cmo ibp_cmo 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xld_cmi ibp_cmi ibp_cmi 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xld_rep ibp_rep ibp_rep 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
cvicm vicm 0 20f
cstp vstp 0 50f
cstn vstn 0 50f
crefn vrefn 0 50f
cok bias_ok 0 5f

* initial state
* In run 1 every value below is 0, which matches a supply that starts at 0.
.ic v(vdd)={second*vdd} v(xbias.vbn)=0 v(xbias.vcn)=0 v(xbias.kick)=0 v(xbias.vbp)={second*vdd}
+ v(xbias.kdp)={second*vdd} v(xbias.okn)={second*vdd} v(bias_ok)=0

* Use gear integration because trapezoidal steps ring on the supply edge.
.option method=gear

.control
set num_threads=1

* run 1
echo "run 1: supply ramp from 0 to vdd in 1 us"
tran 2n 20u 0 5n uic
let isense = i(vsense)
let half = vecmax(v(vdd))/2
let hit = isense ge 10u
let t_hit = vecmin(time*hit + 1*(1-hit))
let late = time gt t_hit
let low = vecmin(isense*late + (1-late))
let up = v(bias_ok) ge half
let t_up = vecmin(time*up + 1*(1-up))
let uplate = time gt t_up
let oklow = vecmin(v(bias_ok)*uplate + 2*half*(1-uplate))
meas tran ib_end avg i(vsense) from=19u to=20u
meas tran vicm_end avg v(vicm) from=19u to=20u
meas tran idd_end avg i(vsup) from=19u to=20u
let early = vecmax((isense lt ib_end/2)*up)
set hit1 = $&t_hit
set low1 = $&low
set up1 = $&t_up
set oklow1 = $&oklow
set early1 = $&early
echo "run 1: 10 uA reached at $&t_hit s, least current after it $&low A, bias_ok high at $&t_up s"

* run 2
echo "run 2: supply at vdd from the start, core held at zero current"
alterparam second=1
reset
tran 2n 20u 0 5n uic
let isense = i(vsense)
let half = vecmax(v(vdd))/2
let hit = isense ge 10u
let t_hit = vecmin(time*hit + 1*(1-hit))
let late = time gt t_hit
let low = vecmin(isense*late + (1-late))
let up = v(bias_ok) ge half
let t_up = vecmin(time*up + 1*(1-up))
let uplate = time gt t_up
let oklow = vecmin(v(bias_ok)*uplate + 2*half*(1-uplate))
meas tran ib_late avg i(vsense) from=19u to=20u
let early = vecmax((isense lt ib_late/2)*up)
echo "run 2: 10 uA reached at $&t_hit s, least current after it $&low A, bias_ok high at $&t_up s"

* start-up time, slower run, counted from the end of each ramp
* A time of 1 s marks a level that was never reached.
let start = $hit1 - 1u
if t_hit > start
  let start = t_hit
end
if start < 0
  let start = 0
end
let start_us = start*1e6
if $hit1 < 1 and t_hit < 1 and $low1 >= 10u and low >= 10u
  echo "start_us = $&start_us"
else
  echo "start_us not printed: the current missed 10 uA or fell below it in a run"
end

* bias_ok, slower run
* bias_ok high while the current is below half its settled value also voids the figure.
let okt = $up1 - 1u
if t_up > okt
  let okt = t_up
end
if okt < 0
  let okt = 0
end
let start_ok_us = okt*1e6
if $up1 < 1 and t_up < 1 and $oklow1 >= half and oklow >= half and $early1 eq 0 and early eq 0
  echo "start_ok_us = $&start_ok_us"
else
  echo "start_ok_us not printed: bias_ok rose early, or did not rise and stay high, in a run"
end

* settled values, run 1
let ib_ua = tran1.ib_end*1e6
let vicm_v = tran1.vicm_end
let idd_ua = -tran1.idd_end*1e6
echo "ib_ua = $&ib_ua"
echo "vicm_v = $&vicm_v"
echo "idd_ua = $&idd_ua"

* run 3
echo "run 3: supply at vdd, core current held down and released over 15 us"
alterparam hold=1
reset
tran 2n 20u 0 5n uic
let isense = i(vsense)
let half = vecmax(v(vdd))/2
meas tran ib_released avg i(vsense) from=19u to=20u
let up = v(bias_ok) ge half
let t_up = vecmin(time*up + 1*(1-up))
let uplate = time gt t_up
let oklow = vecmin(v(bias_ok)*uplate + 2*half*(1-uplate))
let after = time ge t_up
let i_trip = vecmin(isense*after + 1*(1-after))
echo "run 3: bias_ok high at $&t_up s with $&i_trip A of $&ib_released A"

* trip point, of the released current
* The core current rises steadily in this run, so its least value from the rise of bias_ok
* on is its value at the rise.
let trip_pct = 100*i_trip/ib_released
if t_up < 1 and oklow >= half and ib_released >= 10u
  echo "trip_pct = $&trip_pct"
else
  echo "trip_pct not printed: bias_ok did not rise and stay high"
end
.endc

.end
