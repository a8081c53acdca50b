`timescale 1ns / 1ps

// Self-checking testbench of budrail_ctrl against a cycle model of the mode sequence.
module budrail_ctrl_tb;

  localparam int BiasCycles = 20;
  localparam int StepCycles = 4;
  localparam int HalfPeriod = 500;  // 1 MHz
  localparam int Period = 2 * HalfPeriod;
  localparam int TotalCycles = 20000;
  localparam int MaxReports = 20;

  // Random input changes keep this many ns clear of the rising edge, so only the directed cases
  // decide which edge takes a change. Inputs only ever change on whole ns, and every check is
  // half a ns after an event, so a check never races a change.
  localparam int Margin = 50;

  // The directed cases drive a change "at the edge" with a nonblocking assignment at the rising
  // edge, as a host register on the same clock would. The edge itself still takes the old value.

`define RANDOM(seed, count) ($unsigned($random(seed)) % (count))

  logic CLK = 1'b0;
  logic EN, POR_N, VOUT_OK;
  logic [3:0] TRIM;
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

  // reference model

  typedef enum logic [1:0] {
    Off,
    Bias,
    Settle,
    Run
  } state_t;

  state_t model_state = Off;
  logic [1:0] model_enable = '0;
  int model_bias_edges = 0;
  int model_step_edges = 0;
  logic signed [3:0] model_code = '0;

  // samples taken by earlier gated edges, index 0 the most recent
  logic [3:0] trim_taken[2];
  logic ok_taken[3];

  logic model_reset_n;
  assign model_reset_n = POR_N & EN;

  int entered[4];
  int steps = 0;
  int ready_drops = 0;

  task automatic clear_model();
    model_state = Off;
    model_enable = '0;
    model_bias_edges = 0;
    model_step_edges = 0;
    model_code = '0;
    trim_taken[0] = '0;
    trim_taken[1] = '0;
    ok_taken[0] = 1'b0;
    ok_taken[1] = 1'b0;
    ok_taken[2] = 1'b0;
  endtask

  task automatic enter(input state_t next);
    if (next != model_state) entered[next]++;
    if (model_state == Run && next == Settle) ready_drops++;
    model_state = next;
  endtask

  task automatic gated_edge();
    logic signed [3:0] target;
    logic agree, high_twice, low_twice;

    // TRIM and VOUT_OK as the second synchroniser stage shows them at this edge
    target = trim_taken[1];
    agree = trim_taken[0] == trim_taken[1];
    high_twice = ok_taken[1] && ok_taken[2];
    low_twice = !ok_taken[1] && !ok_taken[2];

    case (model_state)
      Off: begin
        enter(Bias);
        model_bias_edges = 0;
      end
      Bias: begin
        if (agree) model_code = target;
        model_bias_edges++;
        if (model_bias_edges == BiasCycles) begin
          enter(Settle);
          model_step_edges = 0;
        end
      end
      default: begin
        if (model_state == Settle && high_twice) enter(Run);
        else if (model_state == Run && low_twice) enter(Settle);
        model_step_edges++;
        if (model_step_edges == StepCycles) begin
          model_step_edges = 0;
          if (agree && target > model_code) begin
            model_code++;
            steps++;
          end else if (agree && target < model_code) begin
            model_code--;
            steps++;
          end
        end
      end
    endcase

    trim_taken[1] = trim_taken[0];
    trim_taken[0] = TRIM;
    ok_taken[2] = ok_taken[1];
    ok_taken[1] = ok_taken[0];
    ok_taken[0] = VOUT_OK;
  endtask

  // The clock gate latches the second EN stage while CLK is low, so an edge is gated on when
  // that stage was already high before the edge.
  always @(posedge CLK or negedge model_reset_n)
    if (!model_reset_n) begin
      clear_model();
    end else begin
      if (model_enable[1]) gated_edge();
      model_enable = {model_enable[0], 1'b1};
    end

  logic model_bias_en, model_amp_en, model_discharge, model_ready;
  assign model_bias_en = model_state != Off;
  assign model_amp_en = model_state == Settle || model_state == Run;
  assign model_discharge = model_state == Off;
  assign model_ready = model_state == Run;

  // checks

  int checks = 0;
  int failures = 0;
  string scenario = "power-on";

  function automatic string state_name(input state_t state);
    case (state)
      Off: return "off";
      Bias: return "bias";
      Settle: return "settle";
      default: return "run";
    endcase
  endfunction

  task automatic compare(input string name, input logic [3:0] actual, input logic [3:0] expected,
                         input int width, input string moment);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= MaxReports)
        $display("mismatch at %0.1f ns %s (%s, model in %s): %s is %s, model %s", $realtime,
                 moment, scenario, state_name(model_state), name, bits(actual, width),
                 bits(expected, width));
    end
  endtask

  function automatic string bits(input logic [3:0] value, input int width);
    return width == 1 ? $sformatf("%b", value[0]) : $sformatf("%b", value);
  endfunction

  task automatic check(input string moment);
    compare("BIAS_EN", BIAS_EN, model_bias_en, 1, moment);
    compare("AMP_EN", AMP_EN, model_amp_en, 1, moment);
    compare("DISCHARGE", DISCHARGE, model_discharge, 1, moment);
    compare("CODE", CODE, model_code, 4, moment);
    compare("READY", READY, model_ready, 1, moment);
  endtask

  always @(posedge CLK) #0.5 check("after a rising edge");
  always @(negedge CLK) #0.5 check("after a falling edge");
  always @(EN, POR_N, VOUT_OK, TRIM) #0.5 check("after an input change");

  // stimulus helpers

  task automatic edge_then(input int offset);
    @(posedge CLK);
    if (offset > 0) #(offset);
  endtask

  task automatic hold(input int count);
    repeat (count) @(posedge CLK);
  endtask

  // A state that is not reached within the count is a failure of the stimulus itself.
  task automatic until_state(input state_t target);
    int count = 0;
    do begin
      edge_then(100);
      count++;
    end while (model_state != target && count < 200);
    if (model_state != target) begin
      failures++;
      $display("stimulus: %s never reached %s", scenario, state_name(target));
    end
  endtask

  task automatic reach(input state_t target);
    if (model_state == target) return;
    if (model_state != Off && (target == Off || int'(model_state) > int'(target))) begin
      edge_then(300);
      EN = 1'b0;
    end
    if (target == Off) begin
      edge_then(300);
      return;
    end
    edge_then(200);
    POR_N = 1'b1;
    EN = 1'b1;
    if (target == Run) begin
      until_state(Settle);
      edge_then(300);
      VOUT_OK = 1'b1;
      until_state(Run);
    end else begin
      VOUT_OK = 1'b0;
      until_state(target);
    end
  endtask

  task automatic until_step_edge_next();
    int count = 0;
    do begin
      edge_then(100);
      count++;
    end while (model_step_edges != StepCycles - 1 && count < 10);
  endtask

  // directed cases

  bit random_phase = 1'b0;
  bit directed_done = 1'b0;

  initial begin : directed
    state_t state;

    #1;
    POR_N = 1'b0;
    EN = 1'b0;
    VOUT_OK = 1'b0;
    TRIM = 4'b1101;

    // power-up with TRIM moving in bias
    hold(3);
    #400 POR_N = 1'b1;
    hold(2);
    #650 EN = 1'b1;
    scenario = "power-up";
    until_state(Bias);
    edge_then(300);
    TRIM = 4'd5;
    edge_then(999);
    TRIM = 4'd6;
    edge_then(1);
    TRIM = 4'b1110;
    hold(2);
    @(posedge CLK) TRIM <= 4'd3;
    edge_then(250);
    TRIM = 4'd4;
    edge_then(250);
    TRIM = 4'd3;
    until_state(Settle);
    edge_then(600);
    TRIM = 4'd7;
    hold(6);
    #400 VOUT_OK = 1'b1;
    until_state(Run);
    hold(20);

    // VOUT_OK drops in run
    scenario = "one-cycle drop between edges";
    edge_then(300);
    VOUT_OK = 1'b0;
    edge_then(300);
    VOUT_OK = 1'b1;
    hold(6);
    scenario = "one-cycle drop at the edges";
    @(posedge CLK) VOUT_OK <= 1'b0;
    @(posedge CLK) VOUT_OK <= 1'b1;
    hold(6);
    scenario = "drop from 1 ns before an edge to 1 ns after it";
    edge_then(999);
    VOUT_OK = 1'b0;
    edge_then(1);
    VOUT_OK = 1'b1;
    hold(6);
    scenario = "glitch between two edges";
    edge_then(100);
    VOUT_OK = 1'b0;
    #400 VOUT_OK = 1'b1;
    hold(6);
    scenario = "two-edge drop from 1 ns before an edge";
    edge_then(999);
    VOUT_OK = 1'b0;
    @(posedge CLK);
    edge_then(1);
    VOUT_OK = 1'b1;
    hold(4);
    until_state(Run);
    hold(4);
    scenario = "two-cycle drop";
    edge_then(300);
    VOUT_OK = 1'b0;
    hold(2);
    #300 VOUT_OK = 1'b1;
    hold(4);
    until_state(Run);
    scenario = "long drop";
    edge_then(700);
    VOUT_OK = 1'b0;
    hold(10);
    #700 VOUT_OK = 1'b1;
    hold(4);
    until_state(Run);
    hold(3);

    // TRIM while CODE steps
    scenario = "TRIM reversed while stepping";
    edge_then(500);
    TRIM = 4'b1000;
    hold(13);
    #700 TRIM = 4'd2;
    hold(10);
    scenario = "TRIM changed at a step edge";
    until_step_edge_next();
    @(posedge CLK) TRIM <= 4'b1010;
    hold(12);
    scenario = "TRIM changed 1 ns before a step edge";
    until_step_edge_next();
    #899 TRIM = 4'd6;
    hold(12);
    scenario = "TRIM changed 1 ns after a step edge";
    until_step_edge_next();
    edge_then(1);
    TRIM = 4'b1100;
    hold(12);
    scenario = "TRIM changed between the two edges before a step edge";
    until_step_edge_next();
    hold(3);
    #300 TRIM = 4'd7;
    hold(12);
    scenario = "TRIM toggling every cycle";
    repeat (12) begin
      edge_then(400);
      TRIM = TRIM == 4'd7 ? 4'b1001 : 4'd7;
    end
    hold(8);
    scenario = "TRIM across the sign bit";
    edge_then(450);
    TRIM = 4'b1111;
    hold(40);
    edge_then(450);
    TRIM = 4'd0;
    hold(8);
    edge_then(450);
    TRIM = 4'b1010;

    // EN in off
    scenario = "EN for one edge in off";
    reach(Off);
    edge_then(300);
    EN = 1'b1;
    edge_then(300);
    EN = 1'b0;
    hold(3);
    scenario = "EN for two edges in off";
    edge_then(300);
    EN = 1'b1;
    hold(1);
    edge_then(300);
    EN = 1'b0;
    hold(3);
    scenario = "EN falling at the first gated edge";
    edge_then(300);
    EN = 1'b1;
    hold(2);
    @(posedge CLK) EN <= 1'b0;
    hold(3);
    scenario = "10 ns EN pulse in off";
    edge_then(600);
    EN = 1'b1;
    #10 EN = 1'b0;
    hold(3);

    // EN in bias, settle and run
    scenario = "EN low in bias";
    reach(Bias);
    hold(5);
    #450 EN = 1'b0;
    hold(2);
    #450 EN = 1'b1;
    until_state(Bias);
    hold(3);
    scenario = "20 ns EN pulse in bias";
    #700 EN = 1'b0;
    #20 EN = 1'b1;
    until_state(Bias);
    hold(3);
    scenario = "EN falling at an edge in bias";
    @(posedge CLK) EN <= 1'b0;
    @(posedge CLK) EN <= 1'b1;
    until_state(Bias);
    scenario = "EN low in settle";
    reach(Settle);
    hold(2);
    edge_then(999);
    EN = 1'b0;
    hold(3);
    edge_then(1);
    EN = 1'b1;
    scenario = "EN low in run";
    reach(Run);
    hold(9);
    #700 EN = 1'b0;
    hold(2);
    #300 EN = 1'b1;
    reach(Run);
    hold(3);

    // POR_N in every state
    for (int index = 0; index < 4; index++) begin
      state = state_t'(index);
      scenario = $sformatf("POR_N low in %s", state_name(state));
      reach(state);
      hold(3);
      #(150 + 200 * index) POR_N = 1'b0;
      hold(index + 1);
      #(850 - 200 * index) POR_N = 1'b1;
      hold(2);
    end
    scenario = "POR_N falling at an edge in run";
    reach(Run);
    hold(2);
    @(posedge CLK) POR_N <= 1'b0;
    @(posedge CLK) POR_N <= 1'b1;
    hold(2);
    scenario = "5 ns POR_N pulse in settle";
    reach(Settle);
    hold(4);
    #333 POR_N = 1'b0;
    #5 POR_N = 1'b1;
    hold(2);
    scenario = "POR_N and EN low together in run";
    reach(Run);
    hold(2);
    #600 begin
      POR_N = 1'b0;
      EN = 1'b0;
    end
    hold(2);
    #600 POR_N = 1'b1;
    hold(1);
    #600 EN = 1'b1;
    hold(3);

    scenario = "random";
    directed_done = 1'b1;
    random_phase = 1'b1;
  end

  // random phase, one process and one fixed seed per input

  initial begin : random_en
    static integer seed = 11;
    wait (random_phase);
    forever begin
      hold(EN ? 1 + `RANDOM(seed, 160) : 1 + `RANDOM(seed, 6));
      #(Margin + `RANDOM(seed, Period - 2 * Margin + 1));
      EN = ~EN;
    end
  end

  initial begin : random_por
    static integer seed = 23;
    wait (random_phase);
    forever begin
      hold(POR_N ? 200 + `RANDOM(seed, 1500) : 1 + `RANDOM(seed, 3));
      #(Margin + `RANDOM(seed, Period - 2 * Margin + 1));
      POR_N = ~POR_N;
    end
  end

  initial begin : random_vout_ok
    static integer seed = 37;
    wait (random_phase);
    forever begin
      hold(`RANDOM(seed, 4) == 0 ? 1 + `RANDOM(seed, 40) : 1 + `RANDOM(seed, 6));
      #(Margin + `RANDOM(seed, Period - 2 * Margin + 1));
      VOUT_OK = ~VOUT_OK;
    end
  end

  initial begin : random_trim
    static integer seed = 41;
    wait (random_phase);
    forever begin
      hold(`RANDOM(seed, 4) == 0 ? 1 : 1 + `RANDOM(seed, 24));
      #(Margin + `RANDOM(seed, Period - 2 * Margin + 1));
      TRIM = `RANDOM(seed, 16);
    end
  end

  // end after a fixed count of cycles

  initial begin : finish
    hold(TotalCycles);
    #(HalfPeriod + 1);
    if (!directed_done) begin
      failures++;
      $display("stimulus: the directed cases did not finish within %0d cycles", TotalCycles);
    end
    $display("coverage: entered bias %0d, settle %0d, run %0d times, %0d CODE steps, %0d READY drops",
             entered[Bias], entered[Settle], entered[Run], steps, ready_drops);
    $display("budrail_ctrl_tb finished: %0d cycles, %0d checks, %0d failures", TotalCycles, checks,
             failures);
    $finish;
  end

endmodule
