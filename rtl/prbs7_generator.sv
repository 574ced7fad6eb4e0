// ---------------------------------------------------------------------------
// prbs7_generator.sv    PRBS7 words for the eight data pins
// ---------------------------------------------------------------------------

module prbs7_generator
  import alnstrobe_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  restart,
  output logic [PINS-1:0][15:0] word
);

  // x^7 + x^6 + 1. The state holds the seven previous bits, the latest in
  // bit 0. A new bit depends on the bits six and seven before it, so the
  // sixteen bits of a word are formed six at a time from the stream below,
  // which starts with the state oldest first.
  for (genvar pin = 0; pin < PINS; pin++) begin : g_pin
    logic [6:0] state;
    logic [6:0] earlier;
    logic [5:0] first;
    logic [5:0] second;
    logic [3:0] third;

    assign earlier   = {state[0], state[1], state[2], state[3], state[4], state[5], state[6]};
    assign first     = earlier[6:1] ^ earlier[5:0];
    assign second    = first ^ {first[4:0], earlier[6]};
    assign third     = second[3:0] ^ {second[2:0], first[5]};
    assign word[pin] = {third, second, first};

    // Held at the seed while restart is high, so the first word after it is
    // the seed word
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)       state <= SEEDS[7*pin +: 7];
      else if (restart) state <= SEEDS[7*pin +: 7];
      else              state <= {second[3], second[4], second[5], third[0], third[1], third[2],
                                  third[3]};
  end

endmodule
