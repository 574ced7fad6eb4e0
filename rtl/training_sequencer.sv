// ---------------------------------------------------------------------------
// training_sequencer.sv    training phases, time-outs and idle control
// ---------------------------------------------------------------------------

module training_sequencer
  import alnstrobe_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  input  logic       start,
  input  logic       idle,
  input  logic [2:0] select,
  input  logic [7:0] wake_time,
  input  logic       reading,

  input  logic       cal_done,
  input  logic [3:0] cal_result,
  input  logic       search_done,
  input  logic [3:0] search_result,
  input  logic       lock_done,
  input  logic [3:0] lock_result,

  output logic       cal_start,
  output logic       search_start,
  output logic       search_final,
  output logic       vref_middle,
  output logic       lock_start,

  output logic [4:0] state,
  output logic [3:0] status,
  output logic       strobe,
  output logic       prbs,
  output logic       traffic,
  output logic       gate,
  output logic       park,
  output logic       divider_reset,
  output logic       read_clear
);

  // States
  localparam logic [4:0] S_OFF       = 5'd0;
  localparam logic [4:0] S_WAKE      = 5'd1;
  localparam logic [4:0] S_OPEN      = 5'd2;
  localparam logic [4:0] S_PREAMBLE  = 5'd3;
  localparam logic [4:0] S_CAL       = 5'd4;
  localparam logic [4:0] S_SEARCH    = 5'd5;
  localparam logic [4:0] S_RECAL     = 5'd6;
  localparam logic [4:0] S_FINAL     = 5'd7;
  localparam logic [4:0] S_LOCK      = 5'd8;
  localparam logic [4:0] S_TRAFFIC   = 5'd9;
  localparam logic [4:0] S_POSTAMBLE = 5'd10;
  localparam logic [4:0] S_STOP      = 5'd11;
  localparam logic [4:0] S_IDLE      = 5'd12;
  localparam logic [4:0] S_HALT      = 5'd13;

  // Time-outs in word clocks
  localparam logic [14:0] LIMIT_WAKE   = 15'd300;
  localparam logic [14:0] LIMIT_CAL    = 15'd256;
  localparam logic [14:0] LIMIT_SEARCH = 15'd24576;
  localparam logic [14:0] LIMIT_FINAL  = 15'd2048;
  localparam logic [14:0] LIMIT_LOCK   = 15'd512;

  // Idle timing in word clocks after the sequencer stops the strobe
  localparam logic [14:0] GATE_CLOSE = 15'd4;
  localparam logic [14:0] PARK_AFTER = 15'd8;

  logic        training;
  logic [14:0] timer;
  logic        use_cal;
  logic        use_search;
  logic        use_lock;

  assign use_cal    = select[0];
  assign use_search = select[1];
  assign use_lock   = select[2];

  // First phase of a training run
  logic [4:0] first_phase;

  always_comb
    if      (use_cal)    first_phase = S_CAL;
    else if (use_search) first_phase = S_SEARCH;
    else if (use_lock)   first_phase = S_LOCK;
    else                 first_phase = S_TRAFFIC;

  // Time-out of the present phase
  logic       timed_out;
  logic [3:0] timeout_status;

  always_comb begin
    timed_out      = 1'b0;
    timeout_status = STATUS_TIMEOUT_WAKE;
    case (state)
      S_WAKE, S_OPEN, S_PREAMBLE: timed_out = (timer == LIMIT_WAKE);
      S_CAL, S_RECAL: begin
        timed_out      = (timer == LIMIT_CAL);
        timeout_status = STATUS_TIMEOUT_CAL;
      end
      S_SEARCH: begin
        timed_out      = (timer == LIMIT_SEARCH);
        timeout_status = STATUS_TIMEOUT_SEARCH;
      end
      S_FINAL: begin
        timed_out      = (timer == LIMIT_FINAL);
        timeout_status = STATUS_TIMEOUT_SEARCH;
      end
      S_LOCK: begin
        timed_out      = (timer == LIMIT_LOCK);
        timeout_status = STATUS_TIMEOUT_LOCK;
      end
      default: ;
    endcase
  end

  // End of the training phase in progress, and the phase after it
  logic       phase_done;
  logic [3:0] phase_result;
  logic [4:0] phase_after;

  always_comb begin
    phase_done   = 1'b0;
    phase_result = STATUS_TRAINED;
    phase_after  = S_TRAFFIC;
    case (state)
      S_CAL: begin
        phase_done   = cal_done;
        phase_result = cal_result;
        if      (use_search) phase_after = S_SEARCH;
        else if (use_lock)   phase_after = S_LOCK;
      end
      S_RECAL: begin
        phase_done   = cal_done;
        phase_result = cal_result;
        phase_after  = S_FINAL;
      end
      S_SEARCH: begin
        phase_done   = search_done;
        phase_result = search_result;
        phase_after  = use_cal ? S_RECAL : S_FINAL;
      end
      S_FINAL: begin
        phase_done   = search_done;
        phase_result = search_result;
        if (use_lock) phase_after = S_LOCK;
      end
      S_LOCK: begin
        phase_done   = lock_done;
        phase_result = lock_result;
      end
      default: ;
    endcase
  end

  // Phase changes
  logic [4:0] next;
  logic [3:0] next_status;

  always_comb begin
    next        = state;
    next_status = status;
    case (state)
      S_OFF, S_IDLE:
        if (start) begin
          next        = S_WAKE;
          next_status = STATUS_BUSY;
        end else if (state == S_IDLE && !idle) next = S_WAKE;
      S_WAKE:
        if (timer == {7'd0, wake_time}) next = S_OPEN;
      S_OPEN:
        if (timer == 15'd1) next = S_PREAMBLE;
      S_PREAMBLE:
        if (timer == 15'd3) next = training ? first_phase : S_TRAFFIC;
      S_CAL, S_RECAL, S_SEARCH, S_FINAL, S_LOCK:
        if (phase_done) begin
          if (phase_result != STATUS_TRAINED) begin
            next        = S_HALT;
            next_status = phase_result;
          end else next = phase_after;
        end
      S_TRAFFIC, S_HALT:
        if (start) begin
          next        = first_phase;
          next_status = STATUS_BUSY;
        end else if (idle) next = S_POSTAMBLE;
      S_POSTAMBLE:
        if (timer == 15'd3) next = S_STOP;
      S_STOP:
        if (timer >= PARK_AFTER && !reading) next = S_IDLE;
      default: next = S_OFF;
    endcase
    if (timed_out) begin
      next        = S_HALT;
      next_status = timeout_status;
    end
    if ((state == S_CAL || state == S_RECAL || state == S_SEARCH || state == S_FINAL ||
         state == S_LOCK) && next == S_TRAFFIC)
      next_status = STATUS_TRAINED;
  end

  // Registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= S_OFF;
      status        <= STATUS_UNTRAINED;
      timer         <= '0;
      training      <= 1'b0;
      cal_start     <= 1'b0;
      search_start  <= 1'b0;
      search_final  <= 1'b0;
      vref_middle   <= 1'b0;
      lock_start    <= 1'b0;
      strobe        <= 1'b0;
      prbs          <= 1'b0;
      traffic       <= 1'b0;
      gate          <= 1'b0;
      park          <= 1'b1;
      divider_reset <= 1'b1;
      read_clear    <= 1'b1;
    end else begin
      state        <= next;
      status       <= next_status;
      timer        <= (next != state) ? '0 : timer + 15'd1;
      cal_start    <= 1'b0;
      search_start <= 1'b0;
      vref_middle  <= 1'b0;
      lock_start   <= 1'b0;

      if (next != state)
        case (next)
          S_WAKE: begin
            training <= start;
            park     <= 1'b0;
            if (start) begin
              divider_reset <= 1'b1;
              read_clear    <= 1'b1;
            end
          end
          S_OPEN: begin
            divider_reset <= 1'b0;
            read_clear    <= 1'b0;
          end
          S_PREAMBLE: strobe <= 1'b1;
          S_CAL: begin
            cal_start   <= 1'b1;
            vref_middle <= 1'b1;
          end
          S_RECAL:    cal_start <= 1'b1;
          S_SEARCH: begin
            search_start <= 1'b1;
            search_final <= 1'b0;
          end
          S_FINAL: begin
            search_start <= 1'b1;
            search_final <= 1'b1;
          end
          S_LOCK:      lock_start <= 1'b1;
          S_STOP:      strobe <= 1'b0;
          S_IDLE:      park <= 1'b1;
          default: ;
        endcase

      // The gate opens on the static low before the preamble, and closes
      // three words after the last strobe word has been launched.
      if (state == S_OPEN && timer == 15'd0) gate <= 1'b1;
      if (state == S_STOP && timer == GATE_CLOSE - 15'd1) gate <= 1'b0;

      prbs    <= (next == S_SEARCH || next == S_FINAL || next == S_LOCK);
      traffic <= (next == S_TRAFFIC);
    end

endmodule
