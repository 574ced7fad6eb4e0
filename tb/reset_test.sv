// ---------------------------------------------------------------------------
// reset_test.sv    unknown outputs of the logic after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test
  import alnstrobe_pkg::*;
;

  // The harness brings the clocks. Its other inputs are held at known
  // levels here, and with no playback the receive clock stays stopped.
  logic_harness harness ();

  // Every output bit
  localparam int WIDTH = 16 + 1 + 16*PINS + 1 + 8*LANES + 6 + 6 + 6*SLICERS + 4;

  logic [WIDTH-1:0] outputs;

  assign outputs = {harness.reg_read_data, harness.tx_ready, harness.rx_data, harness.rx_valid,
                    harness.tx_lanes, harness.delay_code, harness.vref_code, harness.trim,
                    harness.cal, harness.park, harness.gate, harness.divider_reset};

  int unknowns = 0;

  task automatic count(input string moment);
    int found;
    found = 0;
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    if (found != 0) $display("reset_test: %0d unknown output bits %s", found, moment);
    unknowns += found;
  endtask

  initial begin
    harness.rst_n          = 1'b0;
    harness.reg_address    = '0;
    harness.reg_write_data = '0;
    harness.reg_write      = 1'b0;
    harness.tx_data        = '0;
    harness.play           = '0;
    repeat (3) @(posedge harness.clk_word);
    #1;
    count("in reset");
    @(negedge harness.clk_word);
    harness.rst_n = 1'b1;
    repeat (8) @(posedge harness.clk_word);
    #1;

    // Each register read back
    for (int address = 0; address < 16; address++) begin
      harness.reg_address = 4'(address);
      #1;
      count($sformatf("after reset, register %0d", address));
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
