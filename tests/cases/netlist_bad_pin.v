module pair(reference, tap_0, tap_1, q_0);
  input reference;
  wire reference;
  input tap_0;
  input tap_1;
  output q_0;
  wire _0_;
  sky130_fd_sc_hd__and2_1 _1_ (
    .A(tap_0),
    .C(tap_1),
    .X(_0_)
  );
  sky130_fd_sc_hd__dfxtp_1 _2_ (
    .CLK(reference),
    .D(_0_),
    .Q(q_0)
  );
endmodule
