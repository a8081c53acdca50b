module budrail_ctrl_top(CLK, EN, POR_N, VOUT_OK, TRIM, BIAS_EN, AMP_EN, DISCHARGE, CODE, READY);
  input CLK, EN, POR_N, VOUT_OK;
  input [3:0] TRIM;
  output BIAS_EN, AMP_EN, DISCHARGE, READY;
  output [3:0] CODE;
  inv _1_ (.A(EN), .Y(BIAS_EN));
  xor2 _2_ (.A(EN), .B(CLK), .X(READY));
endmodule
