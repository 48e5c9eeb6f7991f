* alabq_sar, reduced
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt alabq_sar vdd vss clk rst_n bias_ok cmp trim0 trim1
+ cal_done
xn_19_ trim0 vss vss vdd vdd n_14_ sky130_fd_sc_hd__clkinv_1
xn_26_ trim1 cmp trim0 vss vss vdd vdd n_10_ sky130_fd_sc_hd__mux2_1
xn_40_ clk trim0 rst_n n_10_ cmp vss vss vdd vdd trim0 sky130_fd_sc_hd__sdfrtp_1
xn_42_ clk bias_ok rst_n vss vss vdd vdd trim1 sky130_fd_sc_hd__dfrtp_1
xn_44_ clk n_14_ rst_n vss vss vdd vdd cal_done sky130_fd_sc_hd__dfrtn_1
.ends alabq_sar
