module alabq_sar (bias_ok,
    cal_done,
    clk,
    cmp,
    rst_n,
    trim);
 input bias_ok;
 output cal_done;
 input clk;
 input cmp;
 input rst_n;
 output [1:0] trim;

 wire net1;
 wire _10_;
 wire _14_;

 sky130_fd_sc_hd__dfrtn_1 \cal_done$_DFF_NN0_  (.CLK_N(clknet_1_0__leaf_clk),
    .D(_14_),
    .RESET_B(rst_n),
    .Q(cal_done));
 sky130_fd_sc_hd__dfrtp_1 \trim[0]$_DFFE_PN0P_  (.CLK(clknet_1_1__leaf_clk),
    .D(_10_),
    .RESET_B(rst_n),
    .Q(trim[0]));
 sky130_fd_sc_hd__dfrtp_1 \trim[1]$_DFF_PN0_  (.CLK(clknet_1_1__leaf_clk),
    .D(net1),
    .RESET_B(rst_n),
    .Q(trim[1]));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clknet_1_1__leaf_clk),
    .Y(net2));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(bias_ok),
    .X(net1));
 sky130_fd_sc_hd__mux2_1 _26_ (.A0(trim[1]),
    .A1(cmp),
    .S(trim[0]),
    .X(_10_));
endmodule
