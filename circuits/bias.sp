* alabq bias generator

.subckt alabq_bias vdd vss cal_en bias_ok ibn_bq ibp_nc ibp_cmo ibp_cmi ibp_rep vicm vstp vstn vrefn

* core, a beta multiplier with K = 8
* The current is dV/R with dV near 80 mV, so every gm built from it scales as 1/R.
* K = 8 rather than 4 keeps dV at ss_cold near 0.8 of its typical value (0.78 with
* K = 4), which the 20 mV minimum of the replica step needs.
* unit diode, 20 uA at gm/Id near 18 like the filter's CG devices; L = 2 for matching
xm2 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=54 nf=6 ad=7.83 as=10.44 pd=55.74 ps=74.32
* cascode diode, wide so that vcn leaves the pfet mirror in saturation at 1.62 V
xm2c vcn vcn vbn vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* eight units of xm2
xm1 vbp vbn src vss sky130_fd_pr__nfet_01v8_lvt l=2 w=432 nf=48 ad=62.64 as=65.25 pd=445.92 ps=464.5
* R = 4 kOhm as four 1 kOhm units, so that Ra and Rb are exact fractions of it
xr0 src r1 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xr1 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xr2 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xr3 r3 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13
* pfet unit, 20 uA; L = 2 keeps each output within 0.4% over 0.3 V
xm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pfet unit
xm4 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* start-up
* Pull vbp down into vbn while kick is high. xs2 drops kick once the core runs, and
* only the 0.5 uA of xs3 is left.
* small, it only has to lift vbn off 0 V
xs1 vbp kick vbn vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a sixth of xm2, sinks several times the pull-up current
xs2 kick vbn vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* weak pull-up, long L sets about 0.5 uA
xs3 kick vss vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias outputs
* pfet unit, sources 20 uA
xo_nc ibp_nc vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pfet unit, sources 20 uA
xo_cmo ibp_cmo vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pfet unit, sources 20 uA
xo_cmi ibp_cmi vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pfet unit, sources 20 uA
xo_rep ibp_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* copy of xm2, sinks 20 uA
xo_bq nbq vbn vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=54 nf=6 ad=7.83 as=10.44 pd=55.74 ps=74.32
* copy of xm2c, holds xo_bq at the drain voltage of xm2
xc_bq ibn_bq vcn nbq vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* input common-mode reference
* The diode is biased near its zero-TC point by the PTAT current, so vicm stays within
* 0.74 to 0.77 V over the three corners.
* half unit, 10 uA
xv_p vicm vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* W/L sets 0.745 V at 10 uA
xv_d vicm vicm vss vss sky130_fd_pr__nfet_01v8 l=1 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cal_en inverter
* L = 2 slows the cal_enb edges, so the switch below spreads its kick into vbp
xi_n cal_enb cal_en vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 2, as xi_n
xi_p cal_enb cal_en vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* calibration reference, 40 uA while cal_en is high
* Keep the pfets switched here small. A switched pfet unit kicks vbp, and every output
* with it, each time cal_en moves.
* two pfet units
xc_p crd vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* switch, drops about 25 mV
xc_s vcc cal_enb crd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* cascode diode, sets the drain of xc_r for every cascoded sink below
xc_c vcc vcc vcr vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
* sink unit, 1 uA/um; 8 um fingers shared by every sink on vcr
xc_r vcr vcr vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
* pull-down, cal_en low
xc_dc vcc cal_enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down, cal_en low
xc_dr vcr cal_enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold reference vrefn = vdd - 200 uA x 1 kOhm
* five times xc_r, 200 uA
xr_o nref vcr vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=200 nf=25 ad=30.16 as=30.16 pd=215.54 ps=215.54
* five times xc_c
xr_c vrefn vcc nref vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=200 nf=25 ad=30.16 as=30.16 pd=215.54 ps=215.54
* Rb, one unit of R, sets the 1 kOhm source resistance
xrb vdd vrefn vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* step reference vstp - vstn = 104 uA x 250 Ohm
* xd is a diode whose gate sits 0.39 V below its drain. R_y carries a fixed current, so
* the output resistance stays 1/gm of xd. The level sums a Vgs and a PTAT drop, which
* holds the common mode between 1.04 and 1.17 V.
* bias for xd, same density as xc_r
xq_n vbpc vcr vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
* 40 uA diode, short L for a light vbpc
xq_p vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* pull-up, cal_en low
xq_u vbpc cal_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* seven times xq_p, 280 uA into vstp
xf_p vstp vbpc vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=140 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
* about 150 uA, gm near 2 mS
xd vstp vsty vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* R_y, 0.39 V at 24 uA
xry vstp vsty vss sky130_fd_pr__res_high_po w=1.41 l=68
* Bypass R_y so that xd stays a diode above 10 MHz.
xcy vstp vsty sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
* 24 uA sink for R_y
xy vsty vcr vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=24 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
* Ra = 250 Ohm, four units of R in parallel
xra vstp vstn vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4
* 2.6 times xc_r, 104 uA, so that vstep / vref = 0.13 exactly
xs_o nst vcr vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=104 nf=13 ad=16.24 as=16.24 pd=116.06 ps=116.06
* 2.6 times xc_c
xs_c vstn vcc nst vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=104 nf=13 ad=16.24 as=16.24 pd=116.06 ps=116.06

* bias_ok
* okn compares a copy of the core current (xk_n) with twice the current of a replica of xm1
* (xk_d) whose resistor drop grows with current, as in the core. The replica wins below the
* trip point and loses above it. Both sides depend on vbn alone, so the trip point is a fixed
* fraction, near 70%, of the core's own current at every corner and supply.
* Tie okn to vdd through a capacitor. During a fast supply ramp it then follows vdd and
* keeps bias_ok low while no pfet conducts yet.
* one finger of xm2, 1/6 of the core current
xk_n okn vbn vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* replica of xm1, two fingers of xm2; with xk_r it sets the trip point
xk_d kdp vbn kds vss sky130_fd_pr__nfet_01v8_lvt l=2 w=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
* 48 kOhm, near 12R; one long resistor tracks the R units within about 1%
xk_r kds krh vss sky130_fd_pr__res_high_po w=1.41 l=207
* hysteresis, 2.6 kOhm
xk_rh krh vss vss sky130_fd_pr__res_high_po w=1.41 l=10
* shorts xk_rh while okn is high; bias_ok rises 3 to 6% of the current above where it falls
xk_sh krh okn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Use low-threshold pfets for the replica mirror. The replica then keeps its headroom while
* the core is still short of it during a slow supply ramp, instead of starving first and
* letting bias_ok rise early.
* pfet diode for the replica current; L = 4 for matching
xk_m kdp kdp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two fingers of xk_m, so the pull-up is twice the replica current
xk_p okn kdp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* Pull kdp down while kick is high. kdp starts at vdd and the small replica current moves it
* slowly, so without this okn falls before the pull-up wakes and bias_ok rises early.
xk_k kdp kick vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 50 fF
xk_c okn vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* low-threshold pull-down holds bias_ok low from a low supply up
xk_on bias_ok okn vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 0.5 limits the crowbar current while okn moves slowly
xk_op bias_ok okn vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
cw_vbn vbn vss 8f
cw_vbp vbp vss 8f
cw_vcn vcn vss 5f
cw_vcr vcr vss 5f
cw_vcc vcc vss 5f
cw_vbpc vbpc vss 3f
cw_calenb cal_enb vss 3f
.ends alabq_bias
