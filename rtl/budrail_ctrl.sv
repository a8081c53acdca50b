// The controller takes the regulator from off through bias and settle to run, and raises READY
// once the synchronised VOUT_OK has been high for two cycles in settle. POR_N or EN low returns
// it to off at once. Only the EN synchroniser sees CLK in off: every other flip-flop runs on a
// clock that the kit's clock gate opens with the synchronised EN. CODE follows the synchronised
// TRIM in bias and then steps one code every STEP_CYCLES toward it.
module budrail_ctrl #(
    parameter int BIAS_CYCLES = 20,  // reference start-up and well settling, 20 us at 1 MHz
    parameter int STEP_CYCLES = 4    // one trim code every 4 us at 1 MHz
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       POR_N,
    input  logic       VOUT_OK,
    input  logic [3:0] TRIM,
    output logic       BIAS_EN,
    output logic       AMP_EN,
    output logic       DISCHARGE,
    output logic [3:0] CODE,
    output logic       READY
);

  localparam int CountBits = $clog2(BIAS_CYCLES > STEP_CYCLES ? BIAS_CYCLES : STEP_CYCLES);

  logic reset_n;
  assign reset_n = POR_N & EN;

  // EN synchroniser, a reset synchroniser on the free-running clock
  logic [1:0] enable_sync;
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) enable_sync <= '0;
    else enable_sync <= {enable_sync[0], 1'b1};

  logic gated_clk;
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (CLK),
      .GATE(enable_sync[1])
  );

  // VOUT_OK and TRIM synchronisers
  logic [1:0] ok_sync;
  logic [3:0] trim_meta, trim_sync;
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      ok_sync   <= '0;
      trim_meta <= '0;
      trim_sync <= '0;
    end else begin
      ok_sync   <= {ok_sync[0], VOUT_OK};
      trim_meta <= TRIM;
      trim_sync <= trim_meta;
    end

  // A TRIM that changes at a clock edge can reach trim_sync with its bits from two codes,
  // so CODE only moves toward a value that two samples agree on.
  logic trim_steady;
  assign trim_steady = trim_meta == trim_sync;

  // the state is its outputs: off 000, bias 100, settle 110, run 111
  logic ok_before;
  logic [CountBits-1:0] count;
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      BIAS_EN   <= 1'b0;
      AMP_EN    <= 1'b0;
      READY     <= 1'b0;
      ok_before <= 1'b0;
      count     <= '0;
      CODE      <= '0;
    end else begin
      ok_before <= ok_sync[1];
      if (!BIAS_EN) begin
        BIAS_EN <= 1'b1;
        count   <= '0;
      end else if (!AMP_EN) begin
        if (trim_steady) CODE <= trim_sync;
        if (count == CountBits'(BIAS_CYCLES - 1)) begin
          AMP_EN <= 1'b1;
          count  <= '0;
        end else begin
          count <= count + 1'b1;
        end
      end else begin
        if (!READY && ok_sync[1] && ok_before) READY <= 1'b1;
        if (READY && !ok_sync[1] && !ok_before) READY <= 1'b0;

        if (count == CountBits'(STEP_CYCLES - 1)) begin
          count <= '0;
          if (trim_steady && $signed(CODE) < $signed(trim_sync)) CODE <= CODE + 1'b1;
          else if (trim_steady && $signed(CODE) > $signed(trim_sync)) CODE <= CODE - 1'b1;
        end else begin
          count <= count + 1'b1;
        end
      end
    end

  assign DISCHARGE = ~BIAS_EN;

endmodule
