// One ebufn_2 whose Z drives the output port z
module ebufn_2_net (a, te_b, z);
  input a;
  input te_b;
  output z;

  sky130_fd_sc_hd__ebufn_2 driver (.A(a), .TE_B(te_b), .Z(z));
endmodule
