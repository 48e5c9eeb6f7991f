* alabq common-mode feedback amplifiers

* Output loop amplifier
* Folded single stage with a mirror load, so its gain is gm ro instead of the one or two
* that a diode load gives. Its output drives the biquad's loop sink xnc directly.
.subckt alabq_cmfb vdd vss sp sn ref ctl ibp

* sense resistors
* about 47 kOhm each, so the differential load is 0.5% of the 500 Ohm load
xrsp sp cm vss sky130_fd_pr__res_high_po w=0.35 l=50 m=1
xrsn sn cm vss sky130_fd_pr__res_high_po w=0.35 l=50 m=1

* bias reference, 20 uA from alabq_bias
xnb ibp ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=1

* tail, 10 uA
xt tail ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* error pair
* 160 um2 each, which with the loads gives an offset sigma near 0.6 mV; weak inversion for
* the most gm per uA
xm1 d1 cm tail vss sky130_fd_pr__nfet_01v8_lvt l=2 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=1
xm2 ctl ref tail vss sky130_fd_pr__nfet_01v8_lvt l=2 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=1

* fold sources, 7.5 uA each
* long and wide for matching; the low overdrive leaves xnf saturated with the pfet
* threshold of ss_cold at 1.62 V
xnf pf ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpf pf pf vdd vdd sky130_fd_pr__pfet_01v8 l=3 w=32 nf=4 ad=4.64 as=5.8 pd=33.16 ps=41.45 m=1
xpf1 d1 pf vdd vdd sky130_fd_pr__pfet_01v8 l=3 w=32 nf=4 ad=4.64 as=5.8 pd=33.16 ps=41.45 m=1
xpf2 ctl pf vdd vdd sky130_fd_pr__pfet_01v8 l=3 w=32 nf=4 ad=4.64 as=5.8 pd=33.16 ps=41.45 m=1

* mirror load, 2.5 uA
* L = 8 at high overdrive, so its mismatch reaches the input at a tenth. The resistor
* lifts d1 to the level of ctl, since a 77 mV step between the pair's drains gave
* 0.9 mV of offset through the pair's DIBL. W = 2 sets m1 for the two-finger loop sink,
* whose gate sits lower than a single finger's.
xrm d1 m1 vss sky130_fd_pr__res_high_po w=0.35 l=35 m=1
xnm1 m1 m1 vss vss sky130_fd_pr__nfet_01v8 l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xnm2 ctl m1 vss vss sky130_fd_pr__nfet_01v8 l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* compensation
* The dominant pole sits on ctl. The zero cancels the pole of the output source gates
* near 2.5 MHz.
xcc cz vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=1
xrz ctl cz vss sky130_fd_pr__res_high_po w=0.35 l=7 m=1

* estimated wire loads
cwcm cm vss 20f
cwctl ctl vss 20f
cwtail tail vss 10f
.ends alabq_cmfb

* Input loop amplifier
* A folded pair with a diode load. An integrating path that held the inputs at vicm under
* large blockers cost the 20 MHz gain more than the input common mode it restored
* (doc/notes/input-loop-blockers.md).
.subckt alabq_cmfb_in vdd vss sp sn ref ctl ibp

* sense resistors
* about 47 kOhm each, so the differential load is under 1% of the source and load
xrsp sp cm vss sky130_fd_pr__res_high_po w=0.35 l=50 m=1
xrsn sn cm vss sky130_fd_pr__res_high_po w=0.35 l=50 m=1

* bias reference
* 20 uA from alabq_bias; L = 2 for matching the tails
xnb ibp ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=1

* tail, 40 uA
* lvt in weak inversion, since the sources sit near 0.2 V with the input instance at ss_cold
xt tail ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=1

* pair
* wide for weak inversion, so the sources stay up when the sensed level is 0.75 V
xm1 vdd cm tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=1
xm2 d2 ref tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=1

* fold current source
* the reference pfet diode takes 20 uA through an nfet mirror; the fold source gives 56 uA
xnf pf ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=1
xpf pf pf vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=24 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 m=1
xpfo d2 pf vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=67.5 nf=9 ad=10.44 as=13.05 pd=72.9 ps=91.125 m=1

* output diode
* 36 uA when balanced, one 4 um finger of the devices it drives; the series resistor
* lifts d2 above the pair's sources so the pair stays saturated at a sensed 1.1 V
xrl d2 ctl vss sky130_fd_pr__res_high_po w=0.35 l=5 m=1
xnd ctl ctl vss vss sky130_fd_pr__nfet_01v8 l=3 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* estimated wire loads
cwcm cm vss 20f
cwctl ctl vss 20f
cwtail tail vss 10f
.ends alabq_cmfb_in
