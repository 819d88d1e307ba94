// nimble_block: a gate-level block that uses every cell of nimble-tail (every drive, the replica
// bias, tap, fill, both converters) beside sg13g2_stdcell cells, as a customer's block would.
// CMOS clock, data and select come in through sg13g2_buf_1 and stscl_from_cmos; a chain of STSCL
// logic at each drive (plain, SFB 1/2/4) runs buffer -> mux2 -> xor2 -> and2 -> latch -> DFF;
// kit flip-flops (sg13g2_dfrbp_1) read each chain's end through stscl_to_cmos.
// One stscl_bias makes VBN/VBP for every cell: the reference current I_SS is fed into pin VBN,
// VREF = VDD - V_SW is a pin. stscl_tap cells are placed by the flow (block/taps.tcl); one of
// each fill width stands here so the block holds every cell of ours.
// Hand-written; tests/test_block.py checks it uses every cell of stscl/cell_registry.py.
module nimble_block (clk, din, sel, rst_n, q, VBN, VREF);
  input clk, din, sel, rst_n;
  output [3:0] q;
  input VBN, VREF;   // analog: I_SS is fed into VBN, VREF = VDD - V_SW
  wire VBP;
  wire clk_b, din_b, sel_b;
  wire ck, ck_n, d, d_n, s, s_n;

  sg13g2_buf_1 u_clk_buf (.A(clk), .X(clk_b));
  sg13g2_buf_1 u_din_buf (.A(din), .X(din_b));
  sg13g2_buf_1 u_sel_buf (.A(sel), .X(sel_b));

  stscl_bias u_bias (.VBN(VBN), .VBP(VBP), .VREF(VREF));
  stscl_from_cmos u_ck (.A(clk_b), .Z(ck), .Z_N(ck_n), .VBN(VBN), .VBP(VBP));
  stscl_from_cmos u_d  (.A(din_b), .Z(d),  .Z_N(d_n),  .VBN(VBN), .VBP(VBP));
  stscl_from_cmos u_s  (.A(sel_b), .Z(s),  .Z_N(s_n),  .VBN(VBN), .VBP(VBP));

  // chain 0: drive plain
  wire c0_b, c0_b_n, c0_m, c0_m_n, c0_x, c0_x_n, c0_a, c0_a_n, c0_l, c0_l_n, c0_f, c0_f_n, c0_y;
  stscl_buf u_c0_buf (.A(d), .A_N(d_n), .Z(c0_b), .Z_N(c0_b_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2 u_c0_mux (.A(c0_b), .A_N(c0_b_n), .B(d), .B_N(d_n), .S(s), .S_N(s_n), .Z(c0_m), .Z_N(c0_m_n), .VBN(VBN), .VBP(VBP));
  stscl_xor2 u_c0_xor (.A(c0_m), .A_N(c0_m_n), .B(s), .B_N(s_n), .Z(c0_x), .Z_N(c0_x_n), .VBN(VBN), .VBP(VBP));
  stscl_and2 u_c0_and (.A(c0_x), .A_N(c0_x_n), .B(c0_b), .B_N(c0_b_n), .Z(c0_a), .Z_N(c0_a_n), .VBN(VBN), .VBP(VBP));
  stscl_dlatch u_c0_lat (.CK(ck), .CK_N(ck_n), .D(c0_a), .D_N(c0_a_n), .Q(c0_l), .Q_N(c0_l_n), .VBN(VBN), .VBP(VBP));
  stscl_dff u_c0_dff (.CK(ck), .CK_N(ck_n), .D(c0_l), .D_N(c0_l_n), .Q(c0_f), .Q_N(c0_f_n), .VBN(VBN), .VBP(VBP));
  stscl_to_cmos u_c0_out (.A(c0_f), .A_N(c0_f_n), .Y(c0_y), .VBN(VBN), .VBP(VBP));
  sg13g2_dfrbp_1 u_c0_q (.CLK(clk_b), .D(c0_y), .RESET_B(rst_n), .Q(q[0]), .Q_N());

  // chain 1: drive 1
  wire c1_b, c1_b_n, c1_m, c1_m_n, c1_x, c1_x_n, c1_a, c1_a_n, c1_l, c1_l_n, c1_f, c1_f_n, c1_y;
  stscl_buf_sfb1 u_c1_buf (.A(c0_f), .A_N(c0_f_n), .Z(c1_b), .Z_N(c1_b_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2_sfb1 u_c1_mux (.A(c1_b), .A_N(c1_b_n), .B(c0_f), .B_N(c0_f_n), .S(s), .S_N(s_n), .Z(c1_m), .Z_N(c1_m_n), .VBN(VBN), .VBP(VBP));
  stscl_xor2_sfb1 u_c1_xor (.A(c1_m), .A_N(c1_m_n), .B(s), .B_N(s_n), .Z(c1_x), .Z_N(c1_x_n), .VBN(VBN), .VBP(VBP));
  stscl_and2_sfb1 u_c1_and (.A(c1_x), .A_N(c1_x_n), .B(c1_b), .B_N(c1_b_n), .Z(c1_a), .Z_N(c1_a_n), .VBN(VBN), .VBP(VBP));
  stscl_dlatch_sfb1 u_c1_lat (.CK(ck), .CK_N(ck_n), .D(c1_a), .D_N(c1_a_n), .Q(c1_l), .Q_N(c1_l_n), .VBN(VBN), .VBP(VBP));
  stscl_dff_sfb1 u_c1_dff (.CK(ck), .CK_N(ck_n), .D(c1_l), .D_N(c1_l_n), .Q(c1_f), .Q_N(c1_f_n), .VBN(VBN), .VBP(VBP));
  stscl_to_cmos u_c1_out (.A(c1_f), .A_N(c1_f_n), .Y(c1_y), .VBN(VBN), .VBP(VBP));
  sg13g2_dfrbp_1 u_c1_q (.CLK(clk_b), .D(c1_y), .RESET_B(rst_n), .Q(q[1]), .Q_N());

  // chain 2: drive 2
  wire c2_b, c2_b_n, c2_m, c2_m_n, c2_x, c2_x_n, c2_a, c2_a_n, c2_l, c2_l_n, c2_f, c2_f_n, c2_y;
  stscl_buf_sfb2 u_c2_buf (.A(c1_f), .A_N(c1_f_n), .Z(c2_b), .Z_N(c2_b_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2_sfb2 u_c2_mux (.A(c2_b), .A_N(c2_b_n), .B(c1_f), .B_N(c1_f_n), .S(s), .S_N(s_n), .Z(c2_m), .Z_N(c2_m_n), .VBN(VBN), .VBP(VBP));
  stscl_xor2_sfb2 u_c2_xor (.A(c2_m), .A_N(c2_m_n), .B(s), .B_N(s_n), .Z(c2_x), .Z_N(c2_x_n), .VBN(VBN), .VBP(VBP));
  stscl_and2_sfb2 u_c2_and (.A(c2_x), .A_N(c2_x_n), .B(c2_b), .B_N(c2_b_n), .Z(c2_a), .Z_N(c2_a_n), .VBN(VBN), .VBP(VBP));
  stscl_dlatch_sfb2 u_c2_lat (.CK(ck), .CK_N(ck_n), .D(c2_a), .D_N(c2_a_n), .Q(c2_l), .Q_N(c2_l_n), .VBN(VBN), .VBP(VBP));
  stscl_dff_sfb2 u_c2_dff (.CK(ck), .CK_N(ck_n), .D(c2_l), .D_N(c2_l_n), .Q(c2_f), .Q_N(c2_f_n), .VBN(VBN), .VBP(VBP));
  stscl_to_cmos u_c2_out (.A(c2_f), .A_N(c2_f_n), .Y(c2_y), .VBN(VBN), .VBP(VBP));
  sg13g2_dfrbp_1 u_c2_q (.CLK(clk_b), .D(c2_y), .RESET_B(rst_n), .Q(q[2]), .Q_N());

  // chain 3: drive 4
  wire c3_b, c3_b_n, c3_m, c3_m_n, c3_x, c3_x_n, c3_a, c3_a_n, c3_l, c3_l_n, c3_f, c3_f_n, c3_y;
  stscl_buf_sfb4 u_c3_buf (.A(c2_f), .A_N(c2_f_n), .Z(c3_b), .Z_N(c3_b_n), .VBN(VBN), .VBP(VBP));
  stscl_mux2_sfb4 u_c3_mux (.A(c3_b), .A_N(c3_b_n), .B(c2_f), .B_N(c2_f_n), .S(s), .S_N(s_n), .Z(c3_m), .Z_N(c3_m_n), .VBN(VBN), .VBP(VBP));
  stscl_xor2_sfb4 u_c3_xor (.A(c3_m), .A_N(c3_m_n), .B(s), .B_N(s_n), .Z(c3_x), .Z_N(c3_x_n), .VBN(VBN), .VBP(VBP));
  stscl_and2_sfb4 u_c3_and (.A(c3_x), .A_N(c3_x_n), .B(c3_b), .B_N(c3_b_n), .Z(c3_a), .Z_N(c3_a_n), .VBN(VBN), .VBP(VBP));
  stscl_dlatch_sfb4 u_c3_lat (.CK(ck), .CK_N(ck_n), .D(c3_a), .D_N(c3_a_n), .Q(c3_l), .Q_N(c3_l_n), .VBN(VBN), .VBP(VBP));
  stscl_dff_sfb4 u_c3_dff (.CK(ck), .CK_N(ck_n), .D(c3_l), .D_N(c3_l_n), .Q(c3_f), .Q_N(c3_f_n), .VBN(VBN), .VBP(VBP));
  stscl_to_cmos u_c3_out (.A(c3_f), .A_N(c3_f_n), .Y(c3_y), .VBN(VBN), .VBP(VBP));
  sg13g2_dfrbp_1 u_c3_q (.CLK(clk_b), .D(c3_y), .RESET_B(rst_n), .Q(q[3]), .Q_N());

  stscl_fill_1 u_fill_1 ();
  stscl_fill_2 u_fill_2 ();
  stscl_fill_4 u_fill_4 ();
endmodule
