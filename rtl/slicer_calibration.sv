// ---------------------------------------------------------------------------
// slicer_calibration.sv    offset trim search for the 16 slicers
// ---------------------------------------------------------------------------

module slicer_calibration
  import alnstrobe_pkg::*;
(
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    start,
  input  logic [PINS-1:0][15:0]   word,
  input  logic                    word_valid,
  input  logic                    load,
  input  logic [2:0]              load_pin,
  input  logic [5:0]              load_rise,
  input  logic [5:0]              load_fall,
  output logic [SLICERS-1:0][5:0] trim,
  output logic                    cal,
  output logic                    done,
  output logic [3:0]              result,
  output logic [SLICERS-1:0]      flags
);

  // Steps
  localparam logic [3:0] STEP_LOW    = 4'd0;
  localparam logic [3:0] STEP_HIGH   = 4'd1;
  localparam logic [3:0] STEP_SEARCH = 4'd2;
  localparam logic [3:0] STEP_BELOW  = 4'd8;
  localparam logic [3:0] STEP_ABOVE  = 4'd9;

  // Vref settles within eight word clocks, then four words are in flight
  localparam logic [3:0] FIRST_WAIT = 4'd12;
  localparam logic [3:0] CODE_WAIT  = 4'd4;
  localparam logic [1:0] WORDS      = 2'd2;

  logic                    busy;
  logic [3:0]              step;
  logic [3:0]              wait_count;
  logic [1:0]              words;
  logic [SLICERS-1:0][4:0] ones;
  logic [SLICERS-1:0][5:0] code;

  // Decisions of one word, rise slicer on even bits
  logic [SLICERS-1:0][3:0] word_ones;

  for (genvar pin = 0; pin < PINS; pin++) begin : g_pin
    logic [15:0] bits;

    assign bits = word[pin];
    assign word_ones[2*pin] = 4'(bits[0]) + 4'(bits[2]) + 4'(bits[4]) + 4'(bits[6]) +
                              4'(bits[8]) + 4'(bits[10]) + 4'(bits[12]) + 4'(bits[14]);
    assign word_ones[2*pin + 1] = 4'(bits[1]) + 4'(bits[3]) + 4'(bits[5]) + 4'(bits[7]) +
                                  4'(bits[9]) + 4'(bits[11]) + 4'(bits[13]) + 4'(bits[15]);
  end

  // Majority of 16, where a one means the input is above the threshold
  logic [SLICERS-1:0] decision;

  always_comb
    for (int s = 0; s < SLICERS; s++)
      decision[s] = ones[s] > 5'd8;

  // Result of this step and the trim of the next
  logic [SLICERS-1:0][5:0] code_next;
  logic [SLICERS-1:0][5:0] trim_next;
  logic [SLICERS-1:0]      fail;
  logic [5:0]              search_bit;
  logic [5:0]              next_bit;

  always_comb begin
    search_bit = 6'd1 << (3'd5 - 3'(step - STEP_SEARCH));
    next_bit   = search_bit >> 1;
    for (int s = 0; s < SLICERS; s++) begin
      code_next[s] = code[s];
      fail[s]      = 1'b0;
      trim_next[s] = code[s];
      case (step)
        STEP_LOW: begin
          fail[s]      = ~decision[s];
          trim_next[s] = 6'd63;
        end
        STEP_HIGH: begin
          fail[s]      = decision[s];
          trim_next[s] = 6'd32;
        end
        STEP_BELOW: begin
          fail[s]      = ~decision[s];
          trim_next[s] = (code[s] > 6'd59) ? 6'd63 : code[s] + 6'd4;
        end
        STEP_ABOVE: begin
          fail[s]      = decision[s];
        end
        default: begin
          if (decision[s]) code_next[s] = trim[s];
          if (step == STEP_BELOW - 4'd1)
            trim_next[s] = (code_next[s] < 6'd4) ? 6'd0 : code_next[s] - 6'd4;
          else
            trim_next[s] = code_next[s] | next_bit;
        end
      endcase
    end
  end

  // Sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy       <= 1'b0;
      step       <= STEP_LOW;
      wait_count <= '0;
      words      <= '0;
      ones       <= '0;
      code       <= '0;
      trim       <= {SLICERS{6'd32}};
      flags      <= '0;
      done       <= 1'b0;
      result     <= STATUS_UNTRAINED;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy       <= 1'b1;
        step       <= STEP_LOW;
        wait_count <= FIRST_WAIT;
        words      <= '0;
        ones       <= '0;
        code       <= '0;
        trim       <= '0;
        flags      <= '0;
        result     <= STATUS_BUSY;
      end else if (busy) begin
        if (wait_count != '0) begin
          wait_count <= wait_count - 4'd1;
        end else if (words != WORDS) begin
          if (word_valid) begin
            words <= words + 2'd1;
            for (int s = 0; s < SLICERS; s++) ones[s] <= ones[s] + {1'b0, word_ones[s]};
          end
        end else begin
          flags      <= flags | fail;
          code       <= code_next;
          trim       <= trim_next;
          step       <= step + 4'd1;
          wait_count <= CODE_WAIT;
          words      <= '0;
          ones       <= '0;
          if (step == STEP_HIGH && (flags | fail) != '0) begin
            busy   <= 1'b0;
            done   <= 1'b1;
            result <= STATUS_CAL_POLARITY;
          end else if (step == STEP_ABOVE) begin
            busy   <= 1'b0;
            done   <= 1'b1;
            trim   <= code;
            result <= ((flags | fail) != '0) ? STATUS_CAL_MARGIN : STATUS_TRAINED;
          end
        end
      end else if (load) begin
        trim[2*load_pin]     <= load_rise;
        trim[2*load_pin + 1] <= load_fall;
      end
    end

  assign cal = busy;

endmodule
