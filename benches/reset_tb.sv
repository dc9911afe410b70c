`timescale 1ns / 1ps
// Counts unknown outputs of sar_logic with PGOOD low, with and without a clock, and after release, and checks EN's synchroniser.
module reset_tb;

  localparam time PERIOD = 100ns;
  localparam int  TARGET = 13;          // the comparator model is high above these codes
  localparam int  TARGET_HB = 41;
  localparam int  OUTPUT_BITS = 20;
  localparam logic [OUTPUT_BITS-1:0] RESET_OUTPUTS = 20'b10000_100000_0_1_1_0_0_1_0_0_0;

  logic       clk;
  logic       pgood;
  logic       cmp;
  logic       band;
  logic       en;
  logic [4:0] code;
  logic [5:0] code_hb;
  logic       sel_hi, track_lo, track_hi, strobe, pd, pd_hb, off_lb, off_hb, done;
  logic       clock_running;

  int unknown_outputs;
  int checks;
  int reset_mismatches;
  int first_unknown_check;
  int sync_mismatches;

  sar_logic dut (.*);

  // CLOCK
  always begin
    wait (clock_running);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // COMPARATOR MODEL
  // Decides at the rise of STROBE and holds the decision, as the latch does. It reads
  // band 1's code while pd is low and band 2's while pd_hb is low.
  always @(posedge strobe) begin
    if (!pd)         cmp <= (code > TARGET);
    else if (!pd_hb) cmp <= (code_hb > TARGET_HB);
    else             cmp <= 1'b0;
  end

  // CHECKS
  function automatic logic [OUTPUT_BITS-1:0] outputs();
    return {code, code_hb, sel_hi, track_lo, track_hi, strobe, pd, pd_hb, off_lb, off_hb, done};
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
    if (at_reset && seen !== RESET_OUTPUTS) begin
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

  task automatic check_awake(input logic expected, input string when);
    if (dut.awake !== expected) begin
      sync_mismatches++;
      $display("awake %b %s at %0t, expected %b", dut.awake, when, $time, expected);
    end
  endtask

  task automatic check_run(input string name, input logic expected_band);
    if (!done || code !== TARGET || code_hb !== TARGET_HB || off_lb !== expected_band
        || off_hb !== !expected_band)
      $display("%s ends with code %b, code_hb %b, done %b, off_lb %b, off_hb %b",
               name, code, code_hb, done, off_lb, off_hb);
  endtask

  // SEQUENCE
  // PGOOD is driven low by an assignment at time zero, not by a declaration initializer.
  // The reset is edge-triggered in RTL, and an initializer makes no event.
  initial begin
    unknown_outputs = 0;
    checks = 0;
    reset_mismatches = 0;
    first_unknown_check = -1;
    sync_mismatches = 0;
    clock_running = 1'b0;
    clk = 1'b0;
    pgood = 1'b0;
    cmp = 1'b0;
    band = 1'b0;
    en = 1'b0;

    // clock stopped from time zero, EN low, then high
    #1 check(1);
    check_still(5, 1);
    en = 1'b1;
    check_still(5, 1);

    // clock running, PGOOD low, BAND and EN moving
    clock_running = 1'b1;
    check_cycles(5, 1);
    band = 1'b1;
    en = 1'b0;
    check_cycles(5, 1);
    en = 1'b1;
    check_awake(1'b0, "with PGOOD low");
    check_cycles(5, 1);

    // released with the clock running, through DONE, with BAND toggled in both searches
    #(PERIOD / 5) pgood = 1'b1;
    check_cycles(20, 0);
    band = 1'b0;
    check_cycles(30, 0);
    band = 1'b1;
    check_cycles(22, 0);
    check_run("first run", 1'b1);

    // BAND after DONE
    band = 1'b0;
    check_cycles(4, 0);
    check_run("first run after BAND fell", 1'b0);

    // PGOOD falls between edges after DONE, then during band 1's bit 2 strobe
    // and band 2's bit 3 hold LO
    #(PERIOD / 5) pgood = 1'b0;
    #1 check(1);
    check_cycles(3, 1);
    #(PERIOD / 5) pgood = 1'b1;
    check_cycles(24, 0);
    #(PERIOD / 5) pgood = 1'b0;
    #1 check(1);
    check_cycles(3, 1);
    #(PERIOD / 5) pgood = 1'b1;
    check_cycles(48, 0);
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

    // released with the clock stopped, BAND moving
    pgood = 1'b1;
    check_still(5, 1);
    band = 1'b1;
    check_still(5, 1);

    // clock running again, through DONE
    clock_running = 1'b1;
    check_cycles(72, 0);
    check_run("second run", 1'b1);

    // EN's synchroniser after DONE: awake falls at once and rises at the second edge
    #(PERIOD / 5) en = 1'b0;
    #1 check_awake(1'b0, "just after EN fell");
    check_cycles(3, 0);
    #(PERIOD / 5) en = 1'b1;
    @(posedge clk);
    #1 check_awake(1'b0, "after the first edge");
    @(posedge clk);
    #1 check_awake(1'b1, "after the second edge");
    check_cycles(3, 0);
    check_run("second run after a sleep", 1'b1);

    // PGOOD falling clears it too
    #(PERIOD / 5) pgood = 1'b0;
    #1 check_awake(1'b0, "just after PGOOD fell");
    check(1);
    check_cycles(3, 1);

    // released with EN low, then asleep again in band 2's search
    en = 1'b0;
    #(PERIOD / 5) pgood = 1'b1;
    check_cycles(6, 0);
    en = 1'b1;
    check_cycles(44, 0);
    en = 1'b0;
    check_cycles(5, 0);
    en = 1'b1;
    check_cycles(45, 0);
    check_run("third run", 1'b1);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $display("reset_mismatches = %0d", reset_mismatches);
    $display("sync_mismatches = %0d", sync_mismatches);
    $finish;
  end

endmodule
