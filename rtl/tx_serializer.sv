// ---------------------------------------------------------------------------
// tx_serializer.sv    16:8 transmit stage on c4
// ---------------------------------------------------------------------------

module tx_serializer
  import alnstrobe_pkg::*;
(
  input  logic                   clk_word,
  input  logic                   clk_c4,
  input  logic                   rst_n,
  input  logic [LANES-1:0][15:0] word,
  output logic [LANES-1:0][7:0]  lanes
);

  // Word phase seen from c4
  // c4 and the word clock rise together. At a shared edge the toggle has
  // not moved since the last c4 edge, which marks the second half of a word.
  logic toggle;
  logic toggle_seen;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;

  always_ff @(posedge clk_c4 or negedge rst_n)
    if (!rst_n) toggle_seen <= 1'b0;
    else        toggle_seen <= toggle;

  // Low byte first
  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    always_ff @(posedge clk_c4 or negedge rst_n)
      if (!rst_n) lanes[lane] <= '0;
      else        lanes[lane] <= (toggle != toggle_seen) ? word[lane][7:0] : word[lane][15:8];
  end

endmodule
