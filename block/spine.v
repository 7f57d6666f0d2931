// dorow spine block: every logic cell of the library in one routed netlist (SPEC R6.2, R9).
// Two layers of the PTL XOR2 as in the tree of the multiple-input PTL XOR thesis (section III-3, Fig. 3.6b):
// complementary pairs come from an input and our inverter; the first XOR's restored outputs
// (X, X_N) drive the second XOR's pass gates, C and its inverse its diffusions; a chain of
// four inverters buffers the result. Structural Verilog written by hand; taps and fillers are
// added by OpenROAD.
module spine (A, B, C, Y, Y_N);
  input A, B, C;
  output Y, Y_N;
  wire an, bn, cn, x1, x1n, x2, x2n, n1, n2, n3;

  dorow_inv_1  ua  (.A(A), .Y(an));
  dorow_inv_1  ub  (.A(B), .Y(bn));
  dorow_inv_1  uc  (.A(C), .Y(cn));
  dorow_xor2_1 ux1 (.A(A), .A_N(an), .B(B), .B_N(bn), .X(x1), .X_N(x1n));
  dorow_xor2_1 ux2 (.A(x1), .A_N(x1n), .B(C), .B_N(cn), .X(x2), .X_N(x2n));
  dorow_inv_1  u1  (.A(x2), .Y(n1));
  dorow_inv_1  u2  (.A(n1), .Y(n2));
  dorow_inv_1  u3  (.A(n2), .Y(n3));
  dorow_inv_1  u4  (.A(n3), .Y(Y));
  dorow_inv_1  u5  (.A(x2n), .Y(Y_N));
endmodule
