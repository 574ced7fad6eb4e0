// ---------------------------------------------------------------------------
// prbs7_checker.sv    self-synchronising PRBS7 check per pin
// ---------------------------------------------------------------------------

module prbs7_checker
  import alnstrobe_pkg::*;
(
  input  logic [PINS-1:0][15:0] word,
  input  logic [PINS-1:0][15:0] previous,
  output logic [PINS-1:0]       error
);

  // Each bit is predicted from the bits six and seven before it in the
  // received stream, so the check needs no word alignment
  for (genvar pin = 0; pin < PINS; pin++) begin : g_pin
    logic [22:0] stream;

    assign stream     = {word[pin], previous[pin][15:9]};
    assign error[pin] = |(stream[22:7] ^ stream[16:1] ^ stream[15:0]);
  end

endmodule
