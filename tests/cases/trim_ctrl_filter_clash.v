module crest_trim_ctrl(en, trim, ena, enb, sel, selb);
  input en;
  input [5:0] trim;
  output ena;
  output enb;
  output [5:0] sel;
  output [5:0] selb;
  wire en_rc;
  sky130_fd_sc_hd__clkinv_1 _00_ (
    .A(en),
    .Y(en_rc)
  );
  sky130_fd_sc_hd__clkinv_1 _01_ (
    .A(en_rc),
    .Y(enb)
  );
endmodule
