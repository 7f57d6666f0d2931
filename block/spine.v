// dorow spine block: a chain of 12 of our inverters (dorow_inv_1), A in, Y out.
// Structural Verilog written by hand; taps and fillers (dorow_tap_1) are added by OpenROAD.
module inv_chain (A, Y);
  input A;
  output Y;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11;

  dorow_inv_1 u1  (.A(A),   .Y(n1));
  dorow_inv_1 u2  (.A(n1),  .Y(n2));
  dorow_inv_1 u3  (.A(n2),  .Y(n3));
  dorow_inv_1 u4  (.A(n3),  .Y(n4));
  dorow_inv_1 u5  (.A(n4),  .Y(n5));
  dorow_inv_1 u6  (.A(n5),  .Y(n6));
  dorow_inv_1 u7  (.A(n6),  .Y(n7));
  dorow_inv_1 u8  (.A(n7),  .Y(n8));
  dorow_inv_1 u9  (.A(n8),  .Y(n9));
  dorow_inv_1 u10 (.A(n9),  .Y(n10));
  dorow_inv_1 u11 (.A(n10), .Y(n11));
  dorow_inv_1 u12 (.A(n11), .Y(Y));
endmodule
