`timescale 1ns / 1ps

// Reset test of budrail_ctrl: every output bit must be 0 or 1 in reset, whatever the other inputs.
module budrail_ctrl_reset_tb;

  localparam int HalfPeriod = 500;  // 1 MHz
  localparam int PhaseCycles = 20;

  logic CLK = 1'b0;
  logic EN = 1'bx;
  logic POR_N = 1'bx;
  logic VOUT_OK = 1'bx;
  logic [3:0] TRIM = 4'bxxxx;
  logic BIAS_EN, AMP_EN, DISCHARGE, READY;
  logic [3:0] CODE;

  budrail_ctrl dut (
      .CLK(CLK),
      .EN(EN),
      .POR_N(POR_N),
      .VOUT_OK(VOUT_OK),
      .TRIM(TRIM),
      .BIAS_EN(BIAS_EN),
      .AMP_EN(AMP_EN),
      .DISCHARGE(DISCHARGE),
      .CODE(CODE),
      .READY(READY)
  );

  always #(HalfPeriod) CLK = ~CLK;

  int samples = 0;
  int unknown = 0;
  string phase = "";

  task automatic sample();
    logic [7:0] outputs;
    outputs = {BIAS_EN, AMP_EN, DISCHARGE, CODE, READY};
    samples++;
    foreach (outputs[index]) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown++;
        if (unknown <= 20)
          $display("unknown output at %0.1f ns with %s: {BIAS_EN AMP_EN DISCHARGE CODE READY} is %b",
                   $realtime, phase, outputs);
      end
    end
  endtask

  // four samples a cycle, on both clock levels and half a ns after each clock edge
  initial begin
    #1.5 sample();
    #(HalfPeriod / 2 - 1);
    forever #(HalfPeriod / 2) sample();
  end

  initial begin
    // POR_N falls at 1 ns, so the reset sees an edge after time zero
    #1 POR_N = 1'b0;
    phase = "POR_N low";
    #(PhaseCycles * 2 * HalfPeriod + 100);
    POR_N = 1'b1;
    EN = 1'b0;
    phase = "POR_N high and EN low";
    #(PhaseCycles * 2 * HalfPeriod);
    $display("budrail_ctrl_reset_tb finished: %0d samples, %0d unknown output bits", samples,
             unknown);
    $finish;
  end

endmodule
