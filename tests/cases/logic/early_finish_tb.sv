`timescale 1ns / 1ps

// stands in for budrail_ctrl_tb and ends before its final line
module budrail_ctrl_tb;
  initial begin
    #1000 $display("coverage: entered bias 0, settle 0, run 0 times, 0 CODE steps, 0 READY drops");
    $finish;
  end
endmodule
