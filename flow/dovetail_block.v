// Four pad lanes and an observation lane, for place and route and the routed check.

module dovetail_lane (D, PU, PD);
  input D;
  output PU;
  output PD;

  wire shifted;
  wire matched;

  dovetail_levelup levelup (.A(D), .Y(shifted));
  dovetail_taper_hv taper_hv (.A(shifted), .Y(PU));
  dovetail_delay_fixed delay (.A(shifted), .Y(matched));
  dovetail_taper_lv taper_lv (.A(matched), .Y(PD));

  dovetail_tap tap_left ();
  dovetail_tap tap_middle ();
  dovetail_tap tap_right ();
endmodule

// 1.2 V in, 3.3 V out, so both plain inverters have a real place
module dovetail_observe (A, Y);
  input A;
  output Y;

  wire inverted;
  wire shifted;

  dovetail_inv_lv inv_lv (.A(A), .Y(inverted));
  dovetail_levelup levelup (.A(inverted), .Y(shifted));
  dovetail_inv_hv inv_hv (.A(shifted), .Y(Y));

  dovetail_tap tap_left ();
  dovetail_tap tap_right ();
endmodule

module dovetail_block (D, PU, PD, OBSERVE_IN, OBSERVE_OUT);
  input [3:0] D;
  output [3:0] PU;
  output [3:0] PD;
  input OBSERVE_IN;
  output OBSERVE_OUT;

  dovetail_lane lane0 (.D(D[0]), .PU(PU[0]), .PD(PD[0]));
  dovetail_lane lane1 (.D(D[1]), .PU(PU[1]), .PD(PD[1]));
  dovetail_lane lane2 (.D(D[2]), .PU(PU[2]), .PD(PD[2]));
  dovetail_lane lane3 (.D(D[3]), .PU(PU[3]), .PD(PD[3]));
  dovetail_observe observe (.A(OBSERVE_IN), .Y(OBSERVE_OUT));
endmodule
