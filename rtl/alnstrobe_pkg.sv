// ---------------------------------------------------------------------------
// alnstrobe_pkg.sv    shared widths, status codes and PRBS7 steps
// ---------------------------------------------------------------------------

package alnstrobe_pkg;

  localparam int PINS    = 8;
  localparam int LANES   = 9;
  localparam int SLICERS = 16;

  // Status codes
  localparam logic [3:0] STATUS_TRAINED        = 4'd0;
  localparam logic [3:0] STATUS_BUSY           = 4'd1;
  localparam logic [3:0] STATUS_UNTRAINED      = 4'd2;
  localparam logic [3:0] STATUS_CAL_POLARITY   = 4'd3;
  localparam logic [3:0] STATUS_CAL_MARGIN     = 4'd4;
  localparam logic [3:0] STATUS_NO_WINDOW      = 4'd5;
  localparam logic [3:0] STATUS_NO_LOCK        = 4'd6;
  localparam logic [3:0] STATUS_TIMEOUT_WAKE   = 4'd7;
  localparam logic [3:0] STATUS_TIMEOUT_CAL    = 4'd8;
  localparam logic [3:0] STATUS_TIMEOUT_SEARCH = 4'd9;
  localparam logic [3:0] STATUS_TIMEOUT_LOCK   = 4'd10;

  // PRBS7 seeds 7F, 0C, 72, 6A, 0E, 5A, 46, 73 for pins 0 to 7, which lie
  // 16 bits apart on one sequence
  localparam logic [7*PINS-1:0] SEEDS = 56'hE71AD0ED5C867F;

  // Strobe true line while running, slot 0 high
  localparam logic [15:0] STROBE_WORD = 16'h5555;

  // First words after each seed, pin 0 in the low bits
  localparam logic [16*PINS-1:0] SEED_WORDS = 128'h7F54CEE9637B5B2470BE57344F143040;

endpackage
