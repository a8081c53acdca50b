/* written by hand in the form that yosys write_verilog -noattr gives */

module budrail_ctrl(CLK, EN, POR_N, VOUT_OK, TRIM, BIAS_EN, AMP_EN, DISCHARGE, CODE, READY);
  input CLK;
  wire CLK;
  input EN;
  input POR_N;
  input VOUT_OK;
  input [3:0] TRIM;
  output BIAS_EN;
  output AMP_EN;
  output DISCHARGE;
  output [3:0] CODE;
  wire [3:0] CODE;
  output READY;
  wire _01_;
  wire [1:0] count;
  wire \state/ready ;
  wire n1;
  wire N1;
  gate clock_gate (
    .GATE(count[1]),
    .CLK(CLK),
    .GCLK(_01_)
  );
  dff _10_ (
    .D(TRIM[2]),
    .RESET_B(POR_N),
    .CLK(_01_),
    .Q(\state/ready )
  );
  nand2 _11_ (.B(1'b1), .A(\state/ready ), .Y(n1));
  inv _12_ (.Y(N1), .A(n1));
  inv _13_ (.Y(count[1]), .A(N1));
  decap _14_ ();
  fill FILLER_0_0 ();
  antenna ANTENNA_1 (.A(EN));
  assign READY = \state/ready ;
  assign CODE[3:2] = {count[1], _01_};
endmodule

module unused(A);
  input A;
endmodule
