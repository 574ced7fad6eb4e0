// ---------------------------------------------------------------------------
// word_lock.sv    receive word boundary from a PRBS7 restart
// ---------------------------------------------------------------------------

module word_lock
  import alnstrobe_pkg::*;
#(
  parameter logic [4:0] WINDOW_FIRST = 5'd2
)
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       match,
  input  logic       load,
  input  logic [3:0] load_slip,
  input  logic [4:0] load_latency,
  output logic [3:0] slip,
  output logic [4:0] latency,
  output logic       zero,
  output logic       done,
  output logic [3:0] result
);

  // A slip one bit off finds the seed word again eight words later, so the
  // match is accepted only in a window of six words.
  localparam logic [4:0] WINDOW_LAST = WINDOW_FIRST + 5'd5;
  localparam logic [3:0] ZERO_WORDS  = 4'd8;

  logic       busy;
  logic [3:0] zero_count;
  logic [4:0] age;
  logic [4:0] attempt;

  // age counts from the edge that ends the zero words. The seed word is
  // loaded one edge later, and match is registered from the slipped word at
  // the edge that also loads the received word.
  logic [4:0] arrival;

  assign arrival = age - 5'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy       <= 1'b0;
      zero       <= 1'b0;
      zero_count <= '0;
      age        <= '0;
      attempt    <= '0;
      slip       <= '0;
      latency    <= '0;
      done       <= 1'b0;
      result     <= STATUS_UNTRAINED;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy       <= 1'b1;
        zero       <= 1'b1;
        zero_count <= ZERO_WORDS;
        attempt    <= '0;
        slip       <= '0;
        result     <= STATUS_BUSY;
      end else if (!busy) begin
        if (load) begin
          slip    <= load_slip;
          latency <= load_latency;
        end
      end else if (zero) begin
        zero_count <= zero_count - 4'd1;
        if (zero_count == 4'd1) begin
          zero <= 1'b0;
          age  <= '0;
        end
      end else begin
        age <= age + 5'd1;
        if (match && arrival >= WINDOW_FIRST && arrival <= WINDOW_LAST) begin
          busy    <= 1'b0;
          done    <= 1'b1;
          latency <= arrival;
          result  <= STATUS_TRAINED;
        end else if (arrival == WINDOW_LAST) begin
          attempt <= attempt + 5'd1;
          if (attempt == 5'd15) begin
            busy   <= 1'b0;
            done   <= 1'b1;
            result <= STATUS_NO_LOCK;
          end else begin
            slip       <= slip + 4'd1;
            zero       <= 1'b1;
            zero_count <= ZERO_WORDS;
          end
        end
      end
    end

endmodule
