module crest_trim_ctrl(en, trim, ena, enb, sel, selb);
  input en;
  input [5:0] trim;
  output ena;
  output enb;
  output [5:0] sel;
  output [5:0] selb;
  sky130_fd_sc_hd__clkinv_1 _00_ (
    .A(en),
    .Y(enb)
  );
  sky130_fd_sc_hd__and2_1 _01_ (
    .A(en)
    .B(trim[0]),
    .X(sel[0])
  );
  sky130_fd_sc_hd__buf_2 _02_ (
    .A(en),
    .X(ena)
  );
endmodule
