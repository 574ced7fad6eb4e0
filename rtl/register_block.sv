// ---------------------------------------------------------------------------
// register_block.sv    control and status registers
// ---------------------------------------------------------------------------

module register_block
  import alnstrobe_pkg::*;
(
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic [3:0]              address,
  input  logic [15:0]             write_data,
  input  logic                    write,
  output logic [15:0]             read_data,

  output logic                    start,
  output logic                    idle,
  output logic [2:0]              select,
  output logic [7:0]              wake_time,
  output logic                    code_load,
  output logic                    lock_load,
  output logic                    trim_load,
  output logic [2:0]              trim_pin,
  output logic [13:0]             load_data,

  input  logic [3:0]              status,
  input  logic [4:0]              state,
  input  logic [5:0]              delay_code,
  input  logic [5:0]              vref_code,
  input  logic [3:0]              slip,
  input  logic [4:0]              latency,
  input  logic [SLICERS-1:0]      flags,
  input  logic [7:0]              errors,
  input  logic [7:0]              measurements,
  input  logic [SLICERS-1:0][5:0] trim
);

  // Addresses
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS  = 4'h1;
  localparam logic [3:0] CODES   = 4'h2;
  localparam logic [3:0] LOCK    = 4'h3;
  localparam logic [3:0] WAKE    = 4'h4;
  localparam logic [3:0] FLAGS   = 4'h5;
  localparam logic [3:0] ERRORS  = 4'h6;

  // Addresses 8 to 15 hold the trims of pins 0 to 7
  logic trim_address;

  assign trim_address = address[3];

  // Writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start     <= 1'b0;
      idle      <= 1'b0;
      select    <= 3'b111;
      wake_time <= 8'd8;
    end else begin
      start <= 1'b0;
      if (write && address == CONTROL) begin
        start  <= write_data[0];
        idle   <= write_data[1];
        select <= write_data[4:2];
      end
      if (write && address == WAKE) wake_time <= write_data[7:0];
    end

  assign code_load = write && address == CODES;
  assign lock_load = write && address == LOCK;
  assign trim_load = write && trim_address;
  assign trim_pin  = address[2:0];
  assign load_data = write_data[13:0];

  // Bits 15 and 14 hold no field
  logic unused_write_bits;

  assign unused_write_bits = ^write_data[15:14];

  // Reads
  logic [5:0] rise_trim;
  logic [5:0] fall_trim;

  assign rise_trim = trim[{trim_pin, 1'b0}];
  assign fall_trim = trim[{trim_pin, 1'b1}];

  always_comb begin
    read_data = '0;
    case (address)
      CONTROL: read_data = {11'd0, select, idle, 1'b0};
      STATUS:  read_data = {7'd0, state, status};
      CODES:   read_data = {2'd0, vref_code, 2'd0, delay_code};
      LOCK:    read_data = {7'd0, latency, slip};
      WAKE:    read_data = {8'd0, wake_time};
      FLAGS:   read_data = flags;
      ERRORS:  read_data = {measurements, errors};
      default:
        if (trim_address) read_data = {2'd0, fall_trim, 2'd0, rise_trim};
    endcase
  end

endmodule
