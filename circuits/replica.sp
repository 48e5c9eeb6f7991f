* alabq replica integrator

.subckt alabq_replica vdd vss ibp_rep vstp vstn vrefn cal_en rep_rst rep_int rep_chop t0 t1 t2 t3 outp outn

* Tail mirror
* 20 uA diode, four 8/8 fingers. The tail ratio sets the replica gm, so its mismatch moves
* the code. At 4/4 one mismatch sample in 20 calibrated a code high; pin near 0.63 V.
xmdiode ibp_rep ibp_rep diode_foot vss sky130_fd_pr__nfet_01v8_lvt l=8 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=1
* opens the diode while cal_en is low, so the bias output rises and stops
xmdiode_en diode_foot cal_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=1
* 15 uA tail, three of the four diode fingers
xmtail tail ibp_rep tail_foot vss sky130_fd_pr__nfet_01v8_lvt l=8 w=24 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 m=1
* 3/4 of the diode switch, so both switches drop the same few mV
xmtail_en tail_foot cal_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 m=1
* 5 uA for the pfet bias, one diode finger
xmref pbias ibp_rep ref_foot vss sky130_fd_pr__nfet_01v8_lvt l=8 w=8 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=1
* scaled like the other enable switches
xmref_en ref_foot cal_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* pfet bias diode, four 2.5/2 units at 5 uA
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 m=1
* minimum pull-up, holds the pfet sources off while cal_en is low
xmpoff pbias cal_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* Pair
* the filter's common-gate density, 1.25 uA/um at 7.5 uA, and the same L
* body to source in an isolated p-well, as in the filter
xm1 fold1 gate1 tail tail sky130_fd_pr__nfet_01v8_lvt l=0.25 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
* matched to xm1, a separate instance for its own mismatch draw
xm2 fold2 gate2 tail tail sky130_fd_pr__nfet_01v8_lvt l=0.25 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1

* Cascodes and folded current sources
* The pair's own output conductance would turn the 200 mV precharge difference into a
* 15% error that moves with corner. The cascodes hold the pair drains 0.3 to 0.6 V above
* the tail, and the pfet sources carry half of each drain current, so the banks lose
* only about 0.3 V of common mode and the drains stay saturated at ss_cold.
* L 0.5 for gain; body to source in an isolated p-well
xmc1 steer1 vcas fold1 fold1 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=1
* matched to xmc1
xmc2 steer2 vcas fold2 fold2 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=1
* three pfet bias units, 3.75 uA; their mismatch is chopped with the drains
xmfold1 fold1 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=7.5 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16 m=1
* matched to xmfold1
xmfold2 fold2 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=7.5 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16 m=1

* Cascode bias
* vcas at 5/6 of vdd (1.35 to 1.65 V) keeps pair and cascodes saturated at every corner;
* about 10 uA
xrcas_top vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=30 m=1
* five times the top resistor
xrcas_bottom vcas vcas_foot vss sky130_fd_pr__res_high_po w=0.35 l=150 m=1
* opens the divider while cal_en is low
xmvcas_en vcas_foot cal_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* 0.2 pF holds vcas against the drain steps
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1

* Bank lower plate
* The banks' lower plates sit on a diode near 0.6 V, not on vss. The floating plate of an
* off unit follows the top down by up to 0.5 V during integration, and from vss it would
* turn its lvt switch on at ff_hot.
* about 50 uA; its accuracy does not matter
xmplate_src plate pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 m=1
* wide for weak inversion at 50 uA, so the plate settles within the reset cycle after a
* code change
xmplate plate plate vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 m=1

* Input chopper
* pfets pass the 1.1 V references; W 8 swaps the gates in under 0.5 ns at ss_cold,
* so the second period loses little of the step
xmin1p gate1 chop vstp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1
* same as xmin1p
xmin2n gate2 chop vstn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1
* same as xmin1p
xmin1n gate1 chop_b vstn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1
* same as xmin1p
xmin2p gate2 chop_b vstp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1

* Output chopper, bank A on outn and bank B on outp
* Bank A always takes the larger drain current. Both chopper halves swap on rep_chop, so the
* pair's offset cancels over the two periods while the step adds.
* W 2 carries up to 6 uA with the banks near 1.2 V at ss_cold; small for little charge injection
xmsw1a outn steer0_g steer1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* same as xmsw1a
xmsw2b outp steer0_g steer2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* same as xmsw1a
xmsw1b outp steer1_g steer1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* same as xmsw1a
xmsw2a outn steer1_g steer2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* minimum dump to vdd outside integration; it only carries 4 uA
xmdump1 vdd dump_g steer1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* same as xmdump1
xmdump2 vdd dump_g steer2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* Precharge
* W 12 settles bank B through the 1 kOhm of vrefn within one cycle at ss_cold
xmpre_a outn precharge_g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 m=1
* same as xmpre_a
xmpre_b outp precharge_g vrefn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 m=1
* Off copies of the precharge switches: each bank sees one off pfet from vdd and one from
* vrefn. xmpre_a leaks about 15 nA at ff_hot, and the copy on bank B balances it in hold.
xmdummy_a outn vdd vrefn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 m=1
* same as xmdummy_a
xmdummy_b outp vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 m=1
* minimum pull-down, parks the banks at vss while cal_en is low
xmpark_a outn cal_en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* same as xmpark_a
xmpark_b outp cal_en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* Banks
* The untrimmed share is a gate capacitor of about 0.8 pF and one MIM unit, about 8 bank units
* with the block's parasitics. Much of the filter's own untrimmed share is Cgs, junctions and the
* mixer's capacitance, which do not follow the MIM corner. An all-MIM share made the search
* follow the MIM corner too far and end two codes slow with resistors and capacitors low.
* The gate sits at 1.3 to 1.8 V, in strong inversion, where its capacitance is flat.
xcfix_a vss outn vss vss sky130_fd_pr__nfet_01v8_lvt l=4 w=27 nf=3 ad=5.22 as=5.22 pd=29.32 ps=29.32 m=1
* same as xcfix_a
xcfix_b vss outp vss vss sky130_fd_pr__nfet_01v8_lvt l=4 w=27 nf=3 ad=5.22 as=5.22 pd=29.32 ps=29.32 m=1
* wu sets gm T / C to vref near code 6 at tt; wlsb scaled from the filter's banks
xbank_a outn plate t0 t1 t2 t3 vss bka0 bka1 bka2 bka3 alabq_trimbank wu=7.56 nfix=1 wlsb=6
* same as xbank_a
xbank_b outp plate t0 t1 t2 t3 vss bkb0 bkb1 bkb2 bkb3 alabq_trimbank wu=7.56 nfix=1 wlsb=6

* Control logic
* Every switch gate is driven by a strong pull-up and a weak pull-down. The pfet switches
* then open fast and close about 0.5 ns later, so a drain never touches two banks, or a
* bank and vdd, when edges arrive together.

* cal_en inverter, minimum size
xmp_en cal_en_b cal_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* minimum size
xmn_en cal_en_b cal_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* precharge gate: rep_rst and cal_en
* W 2 opens both precharge switches fast
xmp_pre_rst precharge_g rep_rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* same as xmp_pre_rst
xmp_pre_en precharge_g cal_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* L 1, slow close
xmn_pre_rst precharge_g rep_rst precharge_mid vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* L 1, slow close
xmn_pre_en precharge_mid cal_en vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* integrate enable: rep_int and cal_en
* minimum NAND
xmp_int_in int_b rep_int vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* minimum NAND
xmp_int_en int_b cal_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* doubled for the series stack
xmn_int_in int_b rep_int int_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* doubled for the series stack
xmn_int_en int_mid cal_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* minimum inverter
xmp_int int_en int_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* minimum inverter
xmn_int int_en int_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* chop phases
* minimum inverter
xmp_chop_b chop_b rep_chop vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* minimum inverter
xmn_chop_b chop_b rep_chop vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* minimum inverter
xmp_chop chop chop_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* minimum inverter
xmn_chop chop chop_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* first period steering: int_en and not chop
* W 2, fast open
xmp_steer0_in steer0_g int_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* W 2, fast open
xmp_steer0_chop steer0_g chop_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* L 1, slow close
xmn_steer0_in steer0_g int_en steer0_mid vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* L 1, slow close
xmn_steer0_chop steer0_mid chop_b vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* second period steering: int_en and chop
* W 2, fast open
xmp_steer1_in steer1_g int_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* W 2, fast open
xmp_steer1_chop steer1_g chop vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* L 1, slow close
xmn_steer1_in steer1_g int_en steer1_mid vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* L 1, slow close
xmn_steer1_chop steer1_mid chop vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* dump gate
* The dump closes only once both steering gates are high, because a dump driven from
* rep_int alone closed before the steering opened at ss_cold.
* W 2, fast open
xmp_dump_int dump_g int_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* W 2, fast open
xmp_dump_s0 dump_g steer0_g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* W 2, fast open
xmp_dump_s1 dump_g steer1_g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* L 0.5, slow close
xmn_dump_int dump_g int_b dump_mid1 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* L 0.5, slow close
xmn_dump_s0 dump_mid1 steer0_g dump_mid2 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* L 0.5, slow close
xmn_dump_s1 dump_mid2 steer1_g vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* Estimated wire loads
* bank lower plates and switch straps, as drawn in the filter's banks
cw_bka0 bka0 vss 3f
cw_bka1 bka1 vss 5f
cw_bka2 bka2 vss 9f
cw_bka3 bka3 vss 17f
cw_bkb0 bkb0 vss 3f
cw_bkb1 bkb1 vss 5f
cw_bkb2 bkb2 vss 9f
cw_bkb3 bkb3 vss 17f
* bank tops, routed to the comparator
cw_outp outp vss 15f
cw_outn outn vss 15f
* steered drains and folding nodes
cw_steer1 steer1 vss 5f
cw_steer2 steer2 vss 5f
cw_fold1 fold1 vss 2f
cw_fold2 fold2 vss 2f
* pair gates and tail
cw_gate1 gate1 vss 3f
cw_gate2 gate2 vss 3f
cw_tail tail vss 3f
* bias nets
cw_ibp_rep ibp_rep vss 5f
cw_pbias pbias vss 5f
cw_vcas vcas vss 5f
cw_plate plate vss 10f
* switch gate nets
cw_steer0_g steer0_g vss 3f
cw_steer1_g steer1_g vss 3f
cw_dump_g dump_g vss 3f
cw_precharge_g precharge_g vss 3f
cw_chop chop vss 3f
cw_chop_b chop_b vss 3f
.ends alabq_replica
