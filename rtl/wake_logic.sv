// Wake logic
`timescale 1ns / 1ps

module wake_logic (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic [3:0] period_sel,
    input  logic [3:0] width_sel,
    output logic       wake,
    output logic       preset
);

  localparam int CountBits = 20;
  localparam int FirstStopped = 5;
  localparam int HoldOffTop = 8;

  logic                 release_n;
  logic [1:0]           sync;
  logic                 rst_n;
  logic                 aux_clk;
  logic                 aux_enable;
  logic [CountBits-1:0] count;
  logic [CountBits-1:0] count_n;
  logic [CountBits-1:0] stage_clk;
  logic [CountBits-1:0] allow;
  logic                 armed;
  logic                 first_half;
  logic                 near_wrap;
  logic                 wrap;
  logic                 period_start;
  logic                 sample_cycle;
  logic [3:0]           width_group;
  logic                 width_bit;
  logic                 pulse_end;
  logic                 wake_next;
  logic                 wake_q;
  logic                 differ;
  logic                 sample_clk;
  logic                 active_gate;
  logic [7:0]           pins;
  logic [7:0]           sample;
  logic [7:0]           active;
  logic [3:0]           period;
  logic [3:0]           width;

  // Combine the enables
  assign release_n = en & ready;

  // Synchronise the reset release
  always_ff @(posedge aux_clk or negedge release_n)
    if (!release_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign rst_n  = sync[1];
  assign preset = ~sync[1];

  // Decode the active pin word
  assign pins   = {period_sel, width_sel};
  assign period = active[7:4];
  assign width  = active[3:0];

  // Stop the counter at half the period
  // Stage k is the first stopped stage when the period code is k - 5. A smaller code has already stopped a
  // lower stage, so stage k only tests the code bits where k - 5 has a zero. During the hold-off the stages
  // up to bit 8 count and bit 9 is stopped, whatever the active word holds.
  assign allow[FirstStopped-1:0] = '1;
  for (genvar stage = FirstStopped; stage < CountBits; stage++) begin : g_allow
    localparam logic [3:0] StopCode = 4'(stage - FirstStopped);
    if (stage <= HoldOffTop) assign allow[stage] = ~armed | |(period & ~StopCode);
    else if (stage == HoldOffTop + 1) assign allow[stage] = armed & |(period & ~StopCode);
    else assign allow[stage] = |(period & ~StopCode);
  end

  // Ripple the count through toggling stages
  // A stopped stage sees its clock held high. The active word only changes as the count steps from 0 to 1,
  // and armed only as it wraps to 0. During the hold-off the stages up to bit 9 ignore the active word, so
  // no stage clock can glitch.
  assign stage_clk[0] = clk;
  for (genvar stage = 0; stage < CountBits; stage++) begin : g_count
    if (stage > 0 && stage < FirstStopped) assign stage_clk[stage] = count_n[stage-1];
    else if (stage >= FirstStopped) assign stage_clk[stage] = ~(count[stage-1] & allow[stage]);
    sg13g2_dfrbp_1 toggle (
        .Q      (count[stage]),
        .Q_N    (count_n[stage]),
        .CLK    (stage_clk[stage]),
        .D      (count_n[stage]),
        .RESET_B(rst_n)
    );
  end

  // Arm when the hold-off wraps
  always_ff @(posedge count_n[HoldOffTop] or negedge rst_n)
    if (!rst_n) armed <= 1'b0;
    else armed <= 1'b1;

  // Find the wraps of the counter
  // The counter wraps twice a period, and first_half tells the period start from the middle. During the
  // hold-off the low six bits wrap every 64 cycles, so the pins are sampled every 128 cycles.
  assign near_wrap    = ~|count[5:1] & (~armed | ~|count[CountBits-1:6]);
  assign wrap         = near_wrap & ~count[0];
  assign period_start = wrap & ~first_half;
  assign sample_cycle = near_wrap & count[0] & first_half;

  // Select the count bit that ends the pulse
  for (genvar group = 0; group < 4; group++) begin : g_width
    sg13g2_mux4_1 width_low (
        .X (width_group[group]),
        .A0(count[4*group]),
        .A1(count[4*group+1]),
        .A2(count[4*group+2]),
        .A3(count[4*group+3]),
        .S0(width[0]),
        .S1(width[1])
    );
  end

  sg13g2_mux4_1 width_high (
      .X (width_bit),
      .A0(width_group[0]),
      .A1(width_group[1]),
      .A2(width_group[2]),
      .A3(width_group[3]),
      .S0(width[2]),
      .S1(width[3])
  );

  // End the pulse at 2^width_sel or at the middle of the period
  // A width at or above the stopped stage selects a bit that stays zero, so the middle wrap clamps it.
  assign pulse_end = width_bit | (wrap & first_half);
  assign wake_next = (armed & period_start) | (wake_q & ~pulse_end);

  // Gate the clock of the synchroniser, the pulse and the pin check
  assign aux_enable = ~rst_n | near_wrap | (wake_q & pulse_end);
  sg13g2_lgcp_1 aux_gate (.GCLK(aux_clk), .CLK(clk), .GATE(aux_enable));

  // Register the pulse, the half and the pin check
  always_ff @(posedge aux_clk or negedge rst_n)
    if (!rst_n) begin
      wake_q     <= 1'b0;
      first_half <= 1'b0;
      differ     <= 1'b0;
    end else begin
      wake_q     <= wake_next;
      first_half <= first_half ^ wrap;
      if (period_start) differ <= (pins != sample);
    end

  assign wake = wake_q;

  // Sample the pins one cycle after a period start that found them changed
  // The sample is loaded on every cycle in reset, so the first period start has a word to compare.
  sg13g2_lgcp_1 sample_gate (
      .GCLK(sample_clk),
      .CLK (aux_clk),
      .GATE(~rst_n | (sample_cycle & differ))
  );

  // Pass the sample to the active word while the pins agree
  // The active latches open as the check clears differ, when the count steps from 0 to 1, so the whole
  // period runs on one word. The sample only moves while differ is set, so it never races the opening.
  assign active_gate = ~differ;

  for (genvar pin = 0; pin < 8; pin++) begin : g_pins
    sg13g2_dlhq_1 sample_latch (.Q(sample[pin]), .D(pins[pin]), .GATE(sample_clk));
    sg13g2_dlhq_1 active_latch (.Q(active[pin]), .D(sample[pin]), .GATE(active_gate));
  end

endmodule
