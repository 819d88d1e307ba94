// nimble_tiles: the tiler's block (make tiles, flow/tiles.py). Hand-written from the circuit:
// - an eight-stage ring oscillator of stscl_mux2 stages used as buffers (S held low so Z = A, B held),
//   each stage's Z / Z_N onto the next one's A / A_N, stage 1 taking stage 8's pair crossed (the
//   inversion; no extra cell), as flow/proof_ring.py's ring;
// - S / S_N and B / B_N held by stscl_from_cmos u_hold from the kit's tie-low cell (STSCL levels,
//   S low: every stage passes A);
// - a four-stage divider chain of stscl_dff, each in toggle connection (D <- Q_N, D_N <- Q), the first
//   clocked by the ring's last stage, each next one by the previous stage's Q / Q_N;
// - the last stage through stscl_to_cmos and the kit's sg13g2_buf_1 to the block pin div_out;
// - one stscl_bias making VBN / VBP for every cell: I_SS is fed into pin VBN, VREF = VDD - V_SW is a pin.
// stscl_tap cells are placed by the tiler (LU.b pitch), not instanced here. The tiler places every
// stscl_* instance below as a CLASS BLOCK macro, FIRM, on an even row pair; OpenROAD places the kit
// cells and routes every net. tests/test_tiles.py checks the tiler places every instance of ours.
module nimble_tiles (VBN, VREF, div_out);
  input VBN, VREF;   // analog: I_SS is fed into VBN, VREF = VDD - V_SW
  output div_out;
  wire VBP, tie_lo, hold, hold_n;
  wire n1, n1_n, n2, n2_n, n3, n3_n, n4, n4_n, n5, n5_n, n6, n6_n, n7, n7_n, n8, n8_n;
  wire q1, q1_n, q2, q2_n, q3, q3_n, q4, q4_n, div_y;

  stscl_bias u_bias (.VBN(VBN), .VBP(VBP), .VREF(VREF));
  sg13g2_tielo u_tie (.L_LO(tie_lo));
  stscl_from_cmos u_hold (.A(tie_lo), .Z(hold), .Z_N(hold_n), .VBN(VBN), .VBP(VBP));

  // the ring: stage 1 crossed
  stscl_mux2 u_ring_1 (.A(n8_n), .A_N(n8), .B(hold), .B_N(hold_n), .S(hold), .S_N(hold_n), .Z(n1), .Z_N(n1_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2 u_ring_2 (.A(n1), .A_N(n1_n), .B(hold), .B_N(hold_n), .S(hold), .S_N(hold_n), .Z(n2), .Z_N(n2_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2 u_ring_3 (.A(n2), .A_N(n2_n), .B(hold), .B_N(hold_n), .S(hold), .S_N(hold_n), .Z(n3), .Z_N(n3_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2 u_ring_4 (.A(n3), .A_N(n3_n), .B(hold), .B_N(hold_n), .S(hold), .S_N(hold_n), .Z(n4), .Z_N(n4_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2 u_ring_5 (.A(n4), .A_N(n4_n), .B(hold), .B_N(hold_n), .S(hold), .S_N(hold_n), .Z(n5), .Z_N(n5_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2 u_ring_6 (.A(n5), .A_N(n5_n), .B(hold), .B_N(hold_n), .S(hold), .S_N(hold_n), .Z(n6), .Z_N(n6_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2 u_ring_7 (.A(n6), .A_N(n6_n), .B(hold), .B_N(hold_n), .S(hold), .S_N(hold_n), .Z(n7), .Z_N(n7_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2 u_ring_8 (.A(n7), .A_N(n7_n), .B(hold), .B_N(hold_n), .S(hold), .S_N(hold_n), .Z(n8), .Z_N(n8_n), .VBN(VBN), .VBP(VBP));

  // the divider: toggle flip-flops, each clocked by the previous stage
  stscl_dff u_div_1 (.CK(n8), .CK_N(n8_n), .D(q1_n), .D_N(q1), .Q(q1), .Q_N(q1_n), .VBN(VBN), .VBP(VBP));
  stscl_dff u_div_2 (.CK(q1), .CK_N(q1_n), .D(q2_n), .D_N(q2), .Q(q2), .Q_N(q2_n), .VBN(VBN), .VBP(VBP));
  stscl_dff u_div_3 (.CK(q2), .CK_N(q2_n), .D(q3_n), .D_N(q3), .Q(q3), .Q_N(q3_n), .VBN(VBN), .VBP(VBP));
  stscl_dff u_div_4 (.CK(q3), .CK_N(q3_n), .D(q4_n), .D_N(q4), .Q(q4), .Q_N(q4_n), .VBN(VBN), .VBP(VBP));

  // the CMOS side
  stscl_to_cmos u_out (.A(q4), .A_N(q4_n), .Y(div_y), .VBN(VBN), .VBP(VBP));
  sg13g2_buf_1 u_out_buf (.A(div_y), .X(div_out));
endmodule
