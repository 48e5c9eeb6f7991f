* alabq StrongARM comparator

.subckt alabq_comparator vdd vss inp inn clk q

* Input pair and tail
* 32/1 in eight fingers gives a pair offset near 0.9 mV sigma. Regular Vt matches
* better per area than lvt here and still decides at a 0.9 V common mode at ss_cold.
xm1 dip inp tail vss sky130_fd_pr__nfet_01v8 l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 m=1
xm2 din inn tail vss sky130_fd_pr__nfet_01v8 l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 m=1
* 0.42/1 tail limits the current, which keeps the pair in moderate inversion at
* any common mode. A wide switch let the pair reach 1 V of overdrive at a 1.6 V
* common mode, where the latch offset came through almost whole (2.9 mV sigma).
xmt tail clk vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* Latch
* 8/0.5 nfets: at most 0.2 of their Vt mismatch reaches the input (1.6 V common
* mode). With L = 1 the latch stalled at ss_cold with a common mode near vdd.
xm3 xa xb dip vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1
xm4 xb xa din vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1
* 4/1 pfets: under 0.01 of their mismatch reaches the input, L = 1 for matching
xm5 xa xb vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xm6 xb xa vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* Reset switches
* 1/0.15: the reset lasts at least four clock cycles, so small switches suffice
* and load the nodes little
xs1 xa clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xs2 xb clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xs3 dip clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xs4 din clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* Buffers
* Inverters sit between the latch and the SR latch because an SR gate's input
* load depends on the state it holds. Driven directly, a NAND pair gave the
* decision 0.7 mV of hysteresis. The buffered signals rise on a decision, so
* the SR latch is a NOR pair. Minimum sizes keep the latch load light.
xia1 ya xa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xia2 ya xa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xib1 yb xb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xib2 yb xb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* SR latch
* la is set by ya (inp above inn) and lb by yb. Series pfets 1 um, nfets minimum.
xla1 la1 yb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xla2 la lb la1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xla3 la yb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xla4 la lb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xlb1 lb1 ya vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xlb2 lb la lb1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xlb3 lb ya vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xlb4 lb la vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* Output
* inverter the size of the kit's inv_1, enough for one flop input and its wire
xo1 q lb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xo2 q lb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1

* Estimated wire loads
cw_tail tail vss 5f
cw_dip dip vss 3f
cw_din din vss 3f
cw_xa xa vss 3f
cw_xb xb vss 3f
cw_ya ya vss 1.5f
cw_yb yb vss 1.5f
cw_la la vss 1.5f
cw_lb lb vss 1.5f
cw_q q vss 2f
.ends alabq_comparator
