* alabq common-mode feedback amplifier

.subckt alabq_cmfb vdd vss sp sn ref ctl ibp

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
.ends alabq_cmfb
