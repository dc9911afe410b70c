`timescale 1ns / 1ps
// Counts unknown outputs of sar_logic with PGOOD low, with and without a clock, and after release.
module reset_tb;

  localparam time PERIOD = 100ns;
  localparam int  TARGET = 13;          // the comparator model is high above this code
  localparam int  OUTPUT_BITS = 11;

  logic       clk;
  logic       pgood;
  logic       cmp;
  logic [4:0] code;
  logic       sel_hi, track_lo, track_hi, strobe, pd, done;
  logic       clock_running;

  int unknown_outputs;
  int checks;
  int reset_mismatches;
  int first_unknown_check;

  sar_logic dut (.*);

  // CLOCK
  always begin
    wait (clock_running);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // COMPARATOR MODEL
  // Decides at the rise of STROBE and holds the decision, as the latch does.
  always @(posedge strobe) cmp <= (code > TARGET);

  // CHECKS
  function automatic logic [OUTPUT_BITS-1:0] outputs();
    return {code, sel_hi, track_lo, track_hi, strobe, pd, done};
  endfunction

  task automatic check(input bit at_reset);
    logic [OUTPUT_BITS-1:0] seen;
    int unknown;
    seen = outputs();
    unknown = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(seen[bit_index])) unknown++;
    if (unknown > 0 && first_unknown_check < 0) begin
      first_unknown_check = checks;
      $display("first unknown check: %0d at %0t, outputs %b", checks, $time, seen);
    end
    if (at_reset && seen !== 11'b10000_0_1_1_0_0_0) begin
      reset_mismatches++;
      $display("off reset at %0t: outputs %b", $time, seen);
    end
    unknown_outputs += unknown;
    checks++;
  endtask

  task automatic check_cycles(input int count, input bit at_reset);
    repeat (count) begin
      @(negedge clk);
      check(at_reset);
    end
  endtask

  task automatic check_still(input int count, input bit at_reset);
    repeat (count) begin
      #(PERIOD);
      check(at_reset);
    end
  endtask

  // SEQUENCE
  // PGOOD is driven low by an assignment at time zero, not by a declaration initializer.
  // The reset is edge-triggered in RTL, and an initializer makes no event.
  initial begin
    unknown_outputs = 0;
    checks = 0;
    reset_mismatches = 0;
    first_unknown_check = -1;
    clock_running = 1'b0;
    clk = 1'b0;
    pgood = 1'b0;
    cmp = 1'b0;

    // clock stopped from time zero
    #1 check(1);
    check_still(5, 1);

    // clock running, PGOOD low
    clock_running = 1'b1;
    check_cycles(10, 1);

    // released with the clock running, through DONE
    #(PERIOD / 5) pgood = 1'b1;
    check_cycles(40, 0);
    if (!done || code !== TARGET) $display("first run ends with code %b, done %b", code, done);

    // PGOOD falls between edges after DONE, and again during the strobe of bit 2
    #(PERIOD / 5) pgood = 1'b0;
    #1 check(1);
    check_cycles(3, 1);
    #(PERIOD / 5) pgood = 1'b1;
    check_cycles(24, 0);
    #(PERIOD / 5) pgood = 1'b0;
    #1 check(1);
    check_cycles(10, 1);

    // clock stopped low, then high, with PGOOD low
    clock_running = 1'b0;
    @(negedge clk);
    check_still(5, 1);
    clk = 1'b1;
    check_still(5, 1);
    clk = 1'b0;

    // released with the clock stopped
    pgood = 1'b1;
    check_still(5, 1);

    // clock running again, through DONE
    clock_running = 1'b1;
    check_cycles(40, 0);
    if (!done || code !== TARGET) $display("second run ends with code %b, done %b", code, done);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $display("reset_mismatches = %0d", reset_mismatches);
    $finish;
  end

endmodule
