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

  localparam int CountBits = 21;
  localparam int HoldOffTop = 8;

  logic                 release_n;
  logic [1:0]           sync;
  logic                 rst_n;
  logic [CountBits-1:0] count;
  logic [CountBits-1:0] count_next;
  logic [CountBits-1:0] allow;
  logic [CountBits-1:0] carry;
  logic                 armed;
  logic [7:0]           sample;
  logic [7:0]           previous;
  logic [7:0]           active;
  logic [3:0]           period;
  logic [3:0]           width;
  logic [CountBits-1:0] window_mask;
  logic                 active_clk;
  logic                 window;
  logic                 wake_q;
  logic                 period_end;
  logic                 aux_clk;
  logic                 low_clk;
  logic                 mid_clk;
  logic                 high_clk;
  logic                 pin_clk;

  // Combine the enables
  assign release_n = en & ready;

  // Synchronise the reset release
  always_ff @(posedge aux_clk or negedge release_n)
    if (!release_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign rst_n  = sync[1];
  assign preset = ~sync[1];

  // Decode the active pin word
  assign period = active[7:4];
  assign width  = active[3:0];

  // Mask the counter bits above the period or above the hold-off
  always_comb
    for (int bit_index = 0; bit_index < CountBits; bit_index++)
      allow[bit_index] = armed ? (bit_index <= int'(period) + 5) : (bit_index <= HoldOffTop);

  // Increment each stage on its own gated clock
  // A stage is clocked only when every bit below it is one, so its carry
  // starts at the stage boundary. Bits above the period stay at zero.
  always_comb begin
    for (int bit_index = 0; bit_index < CountBits; bit_index++) begin
      if (bit_index == 0 || bit_index == 3 || bit_index == 6 || bit_index == 9)
        carry[bit_index] = 1'b1;
      else carry[bit_index] = carry[bit_index-1] & count[bit_index-1];
      count_next[bit_index] = allow[bit_index] & (count[bit_index] ^ carry[bit_index]);
    end
  end

  // Find the last cycle of a period above the 64-cycle boundary
  assign period_end = &(count[CountBits-1:6] | ~allow[CountBits-1:6]);

  // Open the pulse window at the period start
  // The window closes at 2^width_sel or at the top period bit, which
  // clamps the pulse to half the period.
  always_comb
    for (int bit_index = 0; bit_index < CountBits; bit_index++)
      window_mask[bit_index] = (bit_index >= int'(width)) || (bit_index >= int'(period) + 5);

  assign window = armed & ~|(count & window_mask);

  // Gate the clocks of the divider stages
  // Every stage gate is fed by the stage below it, so a stage sees one
  // edge per wrap of the bits below and the gate enables settle a whole
  // clock phase before their latches close.
  sg13g2_lgcp_1 low_gate (.GCLK(low_clk), .CLK(clk), .GATE(&count[2:0]));
  sg13g2_lgcp_1 mid_gate (.GCLK(mid_clk), .CLK(low_clk), .GATE(&count[5:3]));
  sg13g2_lgcp_1 high_gate (
      .GCLK(high_clk),
      .CLK (mid_clk),
      .GATE(&count[8:6] & (~armed | allow[HoldOffTop+1]))
  );

  // Gate the pin registers to the period starts
  // During the hold-off the pins are sampled every 64 cycles.
  sg13g2_lgcp_1 pin_gate (.GCLK(pin_clk), .CLK(mid_clk), .GATE(~armed | period_end));

  // Gate the synchroniser and the wake register to their changes
  sg13g2_lgcp_1 aux_gate (.GCLK(aux_clk), .CLK(clk), .GATE(~rst_n | (window ^ wake_q)));

  // Count on the ungated clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count[2:0] <= '0;
    else count[2:0] <= count_next[2:0];

  // Count the middle stages
  always_ff @(posedge low_clk or negedge rst_n)
    if (!rst_n) count[5:3] <= '0;
    else count[5:3] <= count_next[5:3];

  always_ff @(posedge mid_clk or negedge rst_n)
    if (!rst_n) count[8:6] <= '0;
    else count[8:6] <= count_next[8:6];

  // Count the top stages and arm after the hold-off
  always_ff @(posedge high_clk or negedge rst_n)
    if (!rst_n) begin
      count[CountBits-1:9] <= '0;
      armed <= 1'b0;
    end else begin
      count[CountBits-1:9] <= count_next[CountBits-1:9];
      armed <= 1'b1;
    end

  // Take a pin word once two successive samples agree
  always_ff @(posedge pin_clk or negedge rst_n)
    if (!rst_n) begin
      sample   <= '0;
      previous <= '0;
    end else begin
      sample   <= {period_sel, width_sel};
      previous <= sample;
    end

  // Load the active word only when the two samples agree
  // This gate sits beside the pin gate on the same clock, not behind it,
  // so the active word is clocked with the samples and holds their old value.
  sg13g2_lgcp_1 active_gate (
      .GCLK(active_clk),
      .CLK (mid_clk),
      .GATE((~armed | period_end) & (sample == previous))
  );

  always_ff @(posedge active_clk or negedge rst_n)
    if (!rst_n) active <= '0;
    else active <= sample;

  // Register the wake pulse
  always_ff @(posedge aux_clk or negedge rst_n)
    if (!rst_n) wake_q <= 1'b0;
    else wake_q <= window;

  assign wake = wake_q;

endmodule
