// ---------------------------------------------------------------------------
// alnstrobe_logic.sv    training and traffic logic of the byte slice
// ---------------------------------------------------------------------------

module alnstrobe_logic
  import alnstrobe_pkg::*;
#(
  parameter int READ_DELAY = 4
)
(
  input  logic                    clk_word,
  input  logic                    clk_c4,
  input  logic                    rst_n,

  // Register port
  input  logic [3:0]              reg_address,
  input  logic [15:0]             reg_write_data,
  input  logic                    reg_write,
  output logic [15:0]             reg_read_data,

  // Traffic
  input  logic [PINS-1:0][15:0]   tx_data,
  output logic                    tx_ready,
  output logic [PINS-1:0][15:0]   rx_data,
  output logic                    rx_valid,

  // Receive deserializers
  input  logic                    rx_clk4,
  input  logic [PINS-1:0][3:0]    rx_rise,
  input  logic [PINS-1:0][3:0]    rx_fall,

  // Analog side
  output logic [LANES-1:0][7:0]   tx_lanes,
  output logic [5:0]              delay_code,
  output logic [5:0]              vref_code,
  output logic [SLICERS-1:0][5:0] trim,
  output logic                    cal,
  output logic                    park,
  output logic                    gate,
  output logic                    divider_reset
);

  // Registers
  logic        start;
  logic        idle;
  logic [2:0]  select;
  logic [7:0]  wake_time;
  logic        code_load;
  logic        lock_load;
  logic        trim_load;
  logic [2:0]  trim_pin;
  logic [13:0] load_data;
  logic [3:0]  status;
  logic [4:0]  state;
  logic [3:0]  slip;
  logic [4:0]  latency;
  logic [15:0] flags;
  logic [7:0]  errors;
  logic [7:0]  measurements;
  logic        measured;

  register_block registers (
    .clk        (clk_word),
    .rst_n      (rst_n),
    .address    (reg_address),
    .write_data (reg_write_data),
    .write      (reg_write),
    .read_data  (reg_read_data),
    .start      (start),
    .idle       (idle),
    .select     (select),
    .wake_time  (wake_time),
    .code_load  (code_load),
    .lock_load  (lock_load),
    .trim_load  (trim_load),
    .trim_pin   (trim_pin),
    .load_data  (load_data),
    .status     (status),
    .state      (state),
    .delay_code (delay_code),
    .vref_code  (vref_code),
    .slip       (slip),
    .latency    (latency),
    .flags      (flags),
    .errors     (errors),
    .measurements (measurements),
    .trim       (trim)
  );

  // Sequencer
  logic       reading;
  logic       cal_start;
  logic       cal_done;
  logic [3:0] cal_result;
  logic       search_start;
  logic       search_final;
  logic       search_done;
  logic [3:0] search_result;
  logic       vref_middle;
  logic       lock_start;
  logic       lock_done;
  logic [3:0] lock_result;
  logic       strobe;
  logic       prbs;
  logic       traffic;
  logic       read_clear;

  training_sequencer sequencer (
    .clk           (clk_word),
    .rst_n         (rst_n),
    .start         (start),
    .idle          (idle),
    .select        (select),
    .wake_time     (wake_time),
    .reading       (reading),
    .cal_done      (cal_done),
    .cal_result    (cal_result),
    .search_done   (search_done),
    .search_result (search_result),
    .lock_done     (lock_done),
    .lock_result   (lock_result),
    .cal_start     (cal_start),
    .search_start  (search_start),
    .search_final  (search_final),
    .vref_middle   (vref_middle),
    .lock_start    (lock_start),
    .state         (state),
    .status        (status),
    .strobe        (strobe),
    .prbs          (prbs),
    .traffic       (traffic),
    .gate          (gate),
    .park          (park),
    .divider_reset (divider_reset),
    .read_clear    (read_clear)
  );

  // Transmit words
  logic                  lock_zero;
  logic                  prbs_on;
  logic [PINS-1:0][15:0] prbs_word;
  logic [LANES-1:0][15:0] tx_word;
  logic                  tx_strobe;
  logic                  tx_traffic;

  assign prbs_on  = prbs && !lock_zero;
  assign tx_ready = traffic;

  prbs7_generator generator (
    .clk     (clk_word),
    .rst_n   (rst_n),
    .restart (!prbs_on),
    .word    (prbs_word)
  );

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      tx_word    <= '0;
      tx_strobe  <= 1'b0;
      tx_traffic <= 1'b0;
    end else begin
      for (int pin = 0; pin < PINS; pin++)
        tx_word[pin] <= traffic ? tx_data[pin] : (prbs_on ? prbs_word[pin] : 16'd0);
      tx_word[PINS] <= strobe ? STROBE_WORD : 16'd0;
      tx_strobe     <= strobe;
      tx_traffic    <= traffic;
    end

  tx_serializer serializer (
    .clk_word (clk_word),
    .clk_c4   (clk_c4),
    .rst_n    (rst_n),
    .word     (tx_word),
    .lanes    (tx_lanes)
  );

  // Launch history
  // Every strobe word launched is read from the FIFO READ_DELAY word clocks
  // later, so the read pointer stops and restarts with whole bursts.
  logic [15:0] strobe_history;
  logic [15:0] traffic_history;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      strobe_history  <= '0;
      traffic_history <= '0;
    end else begin
      strobe_history  <= {strobe_history[14:0], tx_strobe};
      traffic_history <= {traffic_history[14:0], tx_traffic};
    end

  assign reading = strobe_history[READ_DELAY-2] || strobe_history[READ_DELAY-1];

  // Receive words
  logic [PINS-1:0][15:0] rx_word;
  logic [PINS-1:0][15:0] rx_previous;
  logic [PINS-1:0][15:0] rx_slipped;
  logic                  read_enable;

  assign read_enable = strobe_history[READ_DELAY-2];

  rx_word_fifo fifo (
    .rx_clk4     (rx_clk4),
    .rx_reset    (divider_reset),
    .read_clear  (read_clear),
    .rise        (rx_rise),
    .fall        (rx_fall),
    .clk_word    (clk_word),
    .rst_n       (rst_n),
    .read_enable (read_enable),
    .slip        (slip),
    .word        (rx_word),
    .previous    (rx_previous),
    .slipped     (rx_slipped)
  );

  // Checks on the word read at this clock
  logic [PINS-1:0] prbs_error;

  prbs7_checker prbs_check (
    .word     (rx_word),
    .previous (rx_previous),
    .error    (prbs_error)
  );

  logic            match;
  logic            seed_seen;
  logic [PINS-1:0] seed_match;

  for (genvar pin = 0; pin < PINS; pin++) begin : g_seed
    assign seed_match[pin] = (rx_slipped[pin] == SEED_WORDS[16*pin +: 16]);
  end

  assign seed_seen = read_enable && (&seed_match);

  // Delivered words and the seed match, registered together
  logic [4:0] deliver_tap;

  assign deliver_tap = latency - 5'd2;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      rx_data  <= '0;
      rx_valid <= 1'b0;
      match    <= 1'b0;
    end else begin
      if (read_enable) rx_data <= rx_slipped;
      rx_valid <= traffic_history[deliver_tap[3:0]] && !deliver_tap[4];
      match    <= seed_seen;
    end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)        measurements <= '0;
    else if (measured) measurements <= measurements + 8'd1;

  // Calibration, search and word lock
  slicer_calibration calibration (
    .clk        (clk_word),
    .rst_n      (rst_n),
    .start      (cal_start),
    .word       (rx_word),
    .word_valid (read_enable),
    .load       (trim_load),
    .load_pin   (trim_pin),
    .load_rise  (load_data[5:0]),
    .load_fall  (load_data[13:8]),
    .trim       (trim),
    .cal        (cal),
    .done       (cal_done),
    .result     (cal_result),
    .flags      (flags)
  );

  delay_vref_search search (
    .clk         (clk_word),
    .rst_n       (rst_n),
    .start       (search_start),
    .final_sweep (search_final),
    .middle      (vref_middle),
    .error       (prbs_error),
    .word_valid  (read_enable),
    .load        (code_load),
    .load_delay  (load_data[5:0]),
    .load_vref   (load_data[13:8]),
    .delay_code  (delay_code),
    .vref_code   (vref_code),
    .done        (search_done),
    .result      (search_result),
    .measured    (measured),
    .errors      (errors)
  );

  word_lock #(
    .WINDOW_FIRST (5'(READ_DELAY - 2))
  ) lock (
    .clk          (clk_word),
    .rst_n        (rst_n),
    .start        (lock_start),
    .match        (match),
    .load         (lock_load),
    .load_slip    (load_data[3:0]),
    .load_latency (load_data[8:4]),
    .slip         (slip),
    .latency      (latency),
    .zero         (lock_zero),
    .done         (lock_done),
    .result       (lock_result)
  );

endmodule
