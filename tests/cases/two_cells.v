module pair_logic(A, Y, Q);
  input [1:0] A;
  output Y;
  output Q;
  wire _1_;
  sg13g2_nand2_1 _2_ (.A(A[0]), .B(A[1]), .Y(_1_));
  sg13g2_inv_1 _3_ (.A(_1_), .Y(Y));
  sg13g2_tielo _4_ (.L_LO(Q));
endmodule
