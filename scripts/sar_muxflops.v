// Load-enable flops on the kit's mux-D flops

// Map a flop with enable onto a mux-D flop whose D input holds Q. The cell
// replaces a mux2 and a plain flop, one cell less per enabled register.
module \$_DFFE_PN0P_ (input D, input C, input R, input E, output Q);
  sky130_fd_sc_hd__sdfrtp_1 _TECHMAP_REPLACE_ (
    .CLK(C), .D(Q), .SCD(D), .SCE(E), .RESET_B(R), .Q(Q)
  );
endmodule

module \$_DFFE_PN1P_ (input D, input C, input R, input E, output Q);
  sky130_fd_sc_hd__sdfstp_1 _TECHMAP_REPLACE_ (
    .CLK(C), .D(Q), .SCD(D), .SCE(E), .SET_B(R), .Q(Q)
  );
endmodule
