// The issue "Views: CDL, LEF, Verilog with specify blocks, Liberty": the chain entry -> and2 -> xor2 -> exit
// under one clock, between hd registers.
// hd flops launch and capture on the rising edge of clk; the SABL cells evaluate while clk is
// low (their CLK is clk through an hd clock inverter), as in the test block.
module sta_chain (clk, a, b, c, y);
  input clk, a, b, c;
  output y;
  wire ra, rb, rc, sclk, ea, ea_b, eb, eb_b, ec, ec_b, n1, n1_b, n2, n2_b, q;
  sky130_fd_sc_hd__dfxtp_1 ffa (.CLK(clk), .D(a), .Q(ra));
  sky130_fd_sc_hd__dfxtp_1 ffb (.CLK(clk), .D(b), .Q(rb));
  sky130_fd_sc_hd__dfxtp_1 ffc (.CLK(clk), .D(c), .Q(rc));
  sky130_fd_sc_hd__clkinv_4 ckinv (.A(clk), .Y(sclk));
  entwine_sabl__entry_1 ina (.D(ra), .CLK(sclk), .Q(ea), .Q_b(ea_b));
  entwine_sabl__entry_1 inb (.D(rb), .CLK(sclk), .Q(eb), .Q_b(eb_b));
  entwine_sabl__entry_1 inc (.D(rc), .CLK(sclk), .Q(ec), .Q_b(ec_b));
  entwine_sabl__and2_1 g_and (.A(ea), .A_b(ea_b), .B(eb), .B_b(eb_b), .CLK(sclk), .Q(n1), .Q_b(n1_b));
  entwine_sabl__xor2_1 g_xor (.A(n1), .A_b(n1_b), .B(ec), .B_b(ec_b), .CLK(sclk), .Q(n2), .Q_b(n2_b));
  entwine_sabl__exit_1 out (.A(n2), .A_b(n2_b), .Q(q));
  sky130_fd_sc_hd__dfxtp_1 ffy (.CLK(clk), .D(q), .Q(y));
endmodule
