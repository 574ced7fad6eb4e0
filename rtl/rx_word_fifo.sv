// ---------------------------------------------------------------------------
// rx_word_fifo.sv    8:16 receive stage, FIFO and bit slip
// ---------------------------------------------------------------------------

module rx_word_fifo
  import alnstrobe_pkg::*;
(
  input  logic                  rx_clk4,
  input  logic                  rx_reset,
  input  logic                  read_clear,
  input  logic [PINS-1:0][3:0]  rise,
  input  logic [PINS-1:0][3:0]  fall,
  input  logic                  clk_word,
  input  logic                  rst_n,
  input  logic                  read_enable,
  input  logic [3:0]            slip,
  output logic [PINS-1:0][15:0] word,
  output logic [PINS-1:0][15:0] previous,
  output logic [PINS-1:0][15:0] slipped
);

  // Write side on clk4
  // rx_reset is the divider reset. It is released only while the strobe
  // gate is closed, so clk4 is stopped and the release needs no recovery
  // timing.
  logic       phase;
  logic [1:0] write_pointer;

  always_ff @(posedge rx_clk4 or posedge rx_reset)
    if (rx_reset) begin
      phase         <= 1'b0;
      write_pointer <= 2'd0;
    end else begin
      phase <= ~phase;
      if (phase) write_pointer <= write_pointer + 2'd1;
    end

  // Read pointer on the word clock
  // The entry read was written at least one word clock earlier, because the
  // read starts a fixed number of words after the strobe. The path from the
  // entries to the word clock is a timing exception.
  logic [1:0] read_pointer;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)           read_pointer <= 2'd0;
    else if (read_clear)  read_pointer <= 2'd0;
    else if (read_enable) read_pointer <= read_pointer + 2'd1;

  for (genvar pin = 0; pin < PINS; pin++) begin : g_pin

    // Rise decision before fall decision of each clk period
    logic [7:0] byte_in;

    for (genvar i = 0; i < 4; i++) begin : g_bit
      assign byte_in[2*i]     = rise[pin][i];
      assign byte_in[2*i + 1] = fall[pin][i];
    end

    logic [7:0] low  [4];
    logic [7:0] high [4];

    always_ff @(posedge rx_clk4)
      if (phase) high[write_pointer] <= byte_in;
      else       low[write_pointer]  <= byte_in;

    assign word[pin] = {high[read_pointer], low[read_pointer]};

    always_ff @(posedge clk_word or negedge rst_n)
      if (!rst_n)           previous[pin] <= '0;
      else if (read_enable) previous[pin] <= word[pin];

    // Slip over the current and previous words, older bits low
    logic [31:0] both;

    assign both         = {word[pin], previous[pin]};
    assign slipped[pin] = both[{1'b0, slip} +: 16];

  end

endmodule
