// The issue "OpenSTA must fail what fails": a domino chain of five SABL stages between hd registers, the
// block's clock convention:
// hd dfxtp_1 registers launch and capture on the rising edge of clk; the SABL cells evaluate while
// clk is low (their CLK is clk through the block's hd clkinv_4 and our clkbuf_4). The capturing
// register's clock comes through two hd clkdlybuf4s50_1, later than the SABL clock's fall by more than
// the last gate, the exit and the register need (as clock-tree skew can place it): then only the
// evaluation window check (setup_falling of each rail to its own CLK) can see a chain cut short.
// entry x3 -> and2_1 -> or2_2 -> mux2_2 -> exit_1: y = c ? b : (a & b), registered.
// The cells are the ones right for any late arrival up to 3 ns at tt and ss (reports/margins.md,
// mux2_2 up to 2 ns at ss); mux2_2's A0 is the late input, two gates behind its S and A1.
module window_chain (clk, a, b, c, y);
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
  entwine_sabl__and2_1 g1 (.A(ea), .A_b(ea_b), .B(eb), .B_b(eb_b), .CLK(sclk), .Q(n1), .Q_b(n1_b));
  entwine_sabl__or2_2 g2 (.A(n1), .A_b(n1_b), .B(ec), .B_b(ec_b), .CLK(sclk), .Q(n2), .Q_b(n2_b));
  entwine_sabl__mux2_2 g3 (.A0(n2), .A0_b(n2_b), .A1(eb), .A1_b(eb_b), .S(ec), .S_b(ec_b), .CLK(sclk), .Q(n3), .Q_b(n3_b));
  entwine_sabl__exit_1 out (.A(n3), .A_b(n3_b), .Q(q));
  sky130_fd_sc_hd__clkdlybuf4s50_1 dly1 (.A(clk), .X(clk_d1));
  sky130_fd_sc_hd__clkdlybuf4s50_1 dly2 (.A(clk_d1), .X(clk_d2));
  sky130_fd_sc_hd__dfxtp_1 ffy (.CLK(clk_d2), .D(q), .Q(y));
endmodule
