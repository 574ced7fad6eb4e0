// ---------------------------------------------------------------------------
// logic_harness.sv    clocks and signals around the logic for cocotb
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_harness
  import alnstrobe_pkg::*;
;

  // c4 and the word clock rise together, from one process so that no flop
  // sees one edge before the other
  logic clk_c4   = 1'b0;
  logic clk_word = 1'b0;

  always begin
    #2;
    clk_c4   = 1'b1;
    clk_word = ~clk_word;
    #2;
    clk_c4   = 1'b0;
  end

  // Driven from cocotb
  logic                    rst_n;
  logic [3:0]              reg_address;
  logic [15:0]             reg_write_data;
  logic                    reg_write;
  logic [PINS-1:0][15:0]   tx_data;

  // Playback of the clk4 rises of one c4 period
  // cocotb writes one vector at each c4 edge: a toggle bit, the number of
  // rises (0 to 2), their offsets from the edge in ps, and the rise and fall
  // nibbles of each. The nibbles are set up 100 ps before their rise.
  logic [162:0]            play;
  logic                    rx_clk4 = 1'b0;
  logic [PINS-1:0][3:0]    rx_rise = '0;
  logic [PINS-1:0][3:0]    rx_fall = '0;

  always @(play) begin : playback
    real now_ps;
    real at_ps;
    now_ps = 0.0;
    for (int k = 0; k < 2; k++)
      if (k < play[2:1]) begin
        at_ps = (k == 0) ? real'(play[18:3]) : real'(play[34:19]);
        if (at_ps - 100.0 > now_ps) #((at_ps - 100.0 - now_ps) / 1000.0);
        rx_clk4 = 1'b0;
        rx_rise = (k == 0) ? play[66:35] : play[130:99];
        rx_fall = (k == 0) ? play[98:67] : play[162:131];
        #0.1;
        rx_clk4 = 1'b1;
        now_ps = (at_ps - 100.0 > now_ps) ? at_ps : now_ps + 100.0;
      end
  end

  // Read by cocotb
  logic [15:0]             reg_read_data;
  logic                    tx_ready;
  logic [PINS-1:0][15:0]   rx_data;
  logic                    rx_valid;
  logic [LANES-1:0][7:0]   tx_lanes;
  logic [5:0]              delay_code;
  logic [5:0]              vref_code;
  logic [SLICERS-1:0][5:0] trim;
  logic                    cal;
  logic                    park;
  logic                    gate;
  logic                    divider_reset;

  alnstrobe_logic dut (.*);

  // Views read from cocotb in one access each
  logic [88:0]  c4_view;
  logic [168:0] word_view;

  assign c4_view   = {clk_word, divider_reset, gate, park, cal, vref_code, delay_code, tx_lanes};
  assign word_view = {dut.measured, dut.match, dut.measurements, dut.errors, dut.state, rx_valid,
                      tx_ready,
                      reg_read_data, rx_data};

endmodule
