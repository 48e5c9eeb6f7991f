* no_ends.spice, written by make_rc_cases.py
.subckt ladder a b vss
Rw1 a a__n1 10
X1 a__n1 vss__t1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rw2 a__n1 a__n2 10
X2 a__n2 vss__t2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rw3 a__n2 a__n3 10
X3 a__n3 vss__t3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rw4 a__n3 a__n4 10
X4 a__n4 vss__t4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rb1 b b__n1 10
Rb2 b__n1 b__n2 20
Rb3 b__n1 b__n2 20
X10 vss__t10 g1 b__n2 vss__t11 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Rb4 b b__n3 5
Rb5 b b__n4 10
X11 b__n3 g2 vss__t12 vss__t13 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X12 b__n4 g2 vss__t14 vss__t15 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Rb6 b b__n5 10
Rb7 b b__n6 5
X13 b__n5 g3 vss__t16 vss__t17 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X14 b__n6 g3 vss__t18 vss__t19 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Cw1 a__n4 vss 1e-15
