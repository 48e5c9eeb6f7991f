* driven.spice, written by make_rc_cases.py
.subckt driven vdd vss bias
X1 x__d1 bias vdd__t1 vdd__t2 sky130_fd_pr__pfet_01v8 w=1 l=0.5
Rw1 x__d1 x__n1 30
X2 x__n1 vss__t3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rw2 x__d1 x__n2 4
X3 vss__t4 x__n2 vss__t5 vss__t6 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X4 x__n3 x__n4 x__n5 x__n6 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends driven
