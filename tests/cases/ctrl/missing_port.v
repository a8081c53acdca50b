module budrail_ctrl(CLK, EN, POR_N, VOUT_OK, TRIM, BIAS_EN, AMP_EN, DISCHARGE, CODE, READY);
  input CLK, EN, POR_N, VOUT_OK;
  input [3:0] TRIM;
  output BIAS_EN, AMP_EN, DISCHARGE, READY;
  output [2:0] CODE;
  inv _1_ (.A(EN), .Y(BIAS_EN));

endmodule
