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
* A diode load sets ctl for the loop's speed, and a slow integrating path in parallel
* sets its DC level.
.subckt alabq_cmfb_in vdd vss sp sn ref ctl ibp

* sense resistors
* about 47 kOhm each, so the differential load is under 1% of the source and load
xrsp sp cm vss sky130_fd_pr__res_high_po w=0.35 l=50 m=1
xrsn sn cm vss sky130_fd_pr__res_high_po w=0.35 l=50 m=1

* bias reference
* 20 uA from alabq_bias; L = 2 for matching the tails
xnb ibp ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=1

* tail, 40 uA
* lvt in weak inversion, since the sources sit near 0.2 V with the sensed level at ss_cold
xt tail ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=1

* pair
* wide for weak inversion, so the sources stay up when the sensed level is 0.75 V
xm1 vdd cm tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=1
xm2 d2 ref tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=1

* fold current source
* the reference pfet diode takes 20 uA through an nfet mirror; the fold source gives 75 uA,
* 20 uA more than the diode needs, which the integrating path takes back through xinj
xnf pf ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=1
xpf pf pf vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=24 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 m=1
xpfo d2 pf vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=90 nf=12 ad=13.05 as=15.66 pd=97.74 ps=117.72 m=1

* integrating path
* A large differential blocker at the inputs lowers the common-gate devices' mean current,
* so the input sinks must give up most of theirs. The diode path alone left 0.2 V of input
* error for that. This slow path removes it: a small amplifier integrates on cint, and
* xinj takes up to 40 uA from d2. The zero of the path sits near 1 MHz, below the loop's
* 10 MHz crossing.
xti ti ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
* The sensing side is twice as wide, which balances the pair with the inputs 30 mV below
* vicm, where the diode path alone held them before (0.72 V at tt).
xmi1 mi ref ti vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xmi2 int cm ti vss sky130_fd_pr__nfet_01v8_lvt l=1 w=8 nf=2 ad=1.16 as=2.32 pd=9.58 ps=19.16 m=1
* lvt pfets, since a pfet_01v8 diode would sit below the pair's drains at 1.62 V
xpi1 mi mi vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xpi2 int mi vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xcint int vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1
xinj d2 int ij vss sky130_fd_pr__nfet_01v8 l=4 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=1
* limits xinj to 40 uA, so the diode keeps a few uA: without it ctl fell to 0.1 V under
* a blocker, which pulled d2 down and took the pair and its tail out of saturation
xlim ij ibp vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=1

* input sources
* Under the largest blockers the negative-capacitance tails alone draw more than the
* common-gate devices bring, so once xinj is at its limit the integrator goes on to source
* up to about 250 uA into each input. xsd stacks a threshold under xsi, which holds the
* sources to 6 uA at rest at ff_hot, the worst corner. The pfets are lvt, since a pfet_01v8 at
* ss_cold cannot reach that current with xsi and xsd under it.
xsi ps int sd vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=1
xsd sd sd vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=1
xps ps ps vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
xpsp sp ps vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 m=1
xpsn sn ps vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 m=1

* output diode
* 36 uA when balanced, one 4 um finger of the devices it drives; the series resistor
* lifts d2 above the pair's sources so the pair stays saturated
xrl d2 ctl vss sky130_fd_pr__res_high_po w=0.35 l=5 m=1
xnd ctl ctl vss vss sky130_fd_pr__nfet_01v8 l=3 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* estimated wire loads
cwcm cm vss 20f
cwctl ctl vss 20f
cwtail tail vss 10f
.ends alabq_cmfb_in
