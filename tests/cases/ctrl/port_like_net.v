module budrail_ctrl(CLK, EN, POR_N, VOUT_OK, TRIM, BIAS_EN, AMP_EN, DISCHARGE, CODE, READY);
  input CLK, EN, POR_N, VOUT_OK;
  input [3:0] TRIM;
  output BIAS_EN, AMP_EN, DISCHARGE, READY;
  output [3:0] CODE;
  inv _1_ (.A(EN), .Y(BIAS_EN));
  wire CODE3;
  inv _2_ (.A(EN), .Y(CODE3));
  inv _3_ (.A(CODE3), .Y(CODE[3]));
endmodule
