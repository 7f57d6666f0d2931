// dorow spine block: every logic cell of the library in one routed netlist (SPEC R6.2, R9).
// Registered: the flip-flop with set and reset captures the inputs at the rising edge of clk and
// the results before they leave, so STA checks setup and hold through our Liberty (R6.3); rst_n
// clears every flop, set_n presets it (reset wins when both are low). Y, Y_N and Z, Z_N are the
// output flops' Q and Q_N: the result through the inverter chain and through X_N's inverter.
// Two layers of the PTL XOR2 as in the tree of the multiple-input PTL XOR thesis (section III-3,
// Fig. 3.6b): each capture flop's Q and Q_N are a complementary pair; the first XOR's restored
// outputs (X, X_N) drive the second XOR's pass gates, c and its inverse its diffusions; a chain
// of four inverters buffers the result. Structural Verilog written by hand; taps and fillers are
// added by OpenROAD.
module spine (clk, rst_n, set_n, A, B, C, Y, Y_N, Z, Z_N);
  input clk, rst_n, set_n, A, B, C;
  output Y, Y_N, Z, Z_N;
  // net names differ from the ports in more than case: SPICE (LVS) does not tell A from a
  wire qa, qan, qb, qbn, qc, qcn, x1, x1n, x2, x2n, n1, n2, n3, yd, ynd;

  dorow_dffsr_1 ra  (.CLK(clk), .D(A), .RESET_B(rst_n), .SET_B(set_n), .Q(qa), .Q_N(qan));
  dorow_dffsr_1 rb  (.CLK(clk), .D(B), .RESET_B(rst_n), .SET_B(set_n), .Q(qb), .Q_N(qbn));
  dorow_dffsr_1 rc  (.CLK(clk), .D(C), .RESET_B(rst_n), .SET_B(set_n), .Q(qc), .Q_N(qcn));
  dorow_xor2_1  ux1 (.A(qa), .A_N(qan), .B(qb), .B_N(qbn), .X(x1), .X_N(x1n));
  dorow_xor2_1  ux2 (.A(x1), .A_N(x1n), .B(qc), .B_N(qcn), .X(x2), .X_N(x2n));
  dorow_inv_1   u1  (.A(x2), .Y(n1));
  dorow_inv_1   u2  (.A(n1), .Y(n2));
  dorow_inv_1   u3  (.A(n2), .Y(n3));
  dorow_inv_1   u4  (.A(n3), .Y(yd));
  dorow_inv_1   u5  (.A(x2n), .Y(ynd));
  dorow_dffsr_1 ry  (.CLK(clk), .D(yd), .RESET_B(rst_n), .SET_B(set_n), .Q(Y), .Q_N(Y_N));
  dorow_dffsr_1 ryn (.CLK(clk), .D(ynd), .RESET_B(rst_n), .SET_B(set_n), .Q(Z), .Q_N(Z_N));
endmodule
