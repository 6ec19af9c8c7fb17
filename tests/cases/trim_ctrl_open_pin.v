module crest_trim_ctrl(en, trim, ena, enb, sel, selb);
  input en;
  input [5:0] trim;
  output ena;
  output enb;
  output [5:0] sel;
  output [5:0] selb;
  sky130_fd_sc_hd__and2_1 _00_ (
    .A(en),
    .X(sel[0])
  );
endmodule
