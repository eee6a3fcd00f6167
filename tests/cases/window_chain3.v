// The issue "Cells right whenever their inputs arrive": the second chain of the timing sweep, through
// three-input cells built without the node
// precharge (entwine/catalogue.py WITHOUT_NODE_PRECHARGE: maj3, xor3, ao21), right for a late rail
// only a short way past CLK (reports/margins.md, late arrival): OpenSTA must fail what fails on them. The
// clocking and the registers are window_chain.v's: hd dfxtp_1 registers launch and capture on the
// rising edge of clk; the SABL cells evaluate while clk is low (their CLK is clk through the block's
// hd clkinv_4 and our clkbuf_4); the capturing register's clock comes through two hd clkdlybuf4s50_1,
// so only the evaluation window check (setup_falling of each rail to its own CLK) can see a chain cut
// short.
// entry x3 -> maj3_1 -> xor3_1 -> ao21_1 -> exit_1. xor3_1's A is the late input, two stages deep
// (maj3 behind the entry cells), its B and C straight from the entry cells, as in the S-box
// case of the issue "Cells right whenever their inputs arrive"; ao21_1's A1 is later still, A2 and B1
// early.
// n1 = maj(a, b, c); n2 = n1 ^ b ^ c = a ? (b & c) : (b | c); y = (n2 & b) | c = c | (!a & b),
// registered. With b = 1 and c = 0, y = n2 = !a: the late path decides y.
module window_chain3 (clk, a, b, c, y);
  input clk, a, b, c;
  output y;
  wire ra, rb, rc, clk_n, sclk, clk_d1, clk_d2, ea, ea_b, eb, eb_b, ec, ec_b, n1, n1_b, n2, n2_b, n3, n3_b, q;
  sky130_fd_sc_hd__dfxtp_1 ffa (.CLK(clk), .D(a), .Q(ra));
  sky130_fd_sc_hd__dfxtp_1 ffb (.CLK(clk), .D(b), .Q(rb));
  sky130_fd_sc_hd__dfxtp_1 ffc (.CLK(clk), .D(c), .Q(rc));
  sky130_fd_sc_hd__clkinv_4 ckinv (.A(clk), .Y(clk_n));
  entwine_sabl__clkbuf_4 ckbuf (.A(clk_n), .X(sclk));
  entwine_sabl__entry_1 ina (.D(ra), .CLK(sclk), .Q(ea), .Q_b(ea_b));
  entwine_sabl__entry_1 inb (.D(rb), .CLK(sclk), .Q(eb), .Q_b(eb_b));
  entwine_sabl__entry_1 inc (.D(rc), .CLK(sclk), .Q(ec), .Q_b(ec_b));
  entwine_sabl__maj3_1 g1 (.A(ea), .A_b(ea_b), .B(eb), .B_b(eb_b), .C(ec), .C_b(ec_b), .CLK(sclk), .Q(n1), .Q_b(n1_b));
  entwine_sabl__xor3_1 g2 (.A(n1), .A_b(n1_b), .B(eb), .B_b(eb_b), .C(ec), .C_b(ec_b), .CLK(sclk), .Q(n2), .Q_b(n2_b));
  entwine_sabl__ao21_1 g3 (.A1(n2), .A1_b(n2_b), .A2(eb), .A2_b(eb_b), .B1(ec), .B1_b(ec_b), .CLK(sclk), .Q(n3), .Q_b(n3_b));
  entwine_sabl__exit_1 out (.A(n3), .A_b(n3_b), .Q(q));
  sky130_fd_sc_hd__clkdlybuf4s50_1 dly1 (.A(clk), .X(clk_d1));
  sky130_fd_sc_hd__clkdlybuf4s50_1 dly2 (.A(clk_d1), .X(clk_d2));
  sky130_fd_sc_hd__dfxtp_1 ffy (.CLK(clk_d2), .D(q), .Q(y));
endmodule
