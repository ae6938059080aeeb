`timescale 1ns / 1ps

module ldo_ctrl_reset_tb;

  `include "ldo_ctrl_dut.svh"

  // flags toggling from a fixed LFSR, changed 1 ns after the rising edge as the comparators do
  logic        toggling = 1'b0;
  logic [15:0] lfsr = 16'hace1;

  always @(posedge clk) begin
    if (toggling) begin
      #1;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      flag_lo_in = lfsr[0] & lfsr[3];
      flag_hi_in = lfsr[1] & !lfsr[0];
    end
  end

  // an unknown code is counted in the windows, a wrong known one means the sequence went astray
  task automatic require(input string what, input logic condition);
    if (!$isunknown(count) && condition !== 1'b1) $fatal(1, "%s: count %0d", what, count);
  endtask

  // from the synchroniser's second falling edge, every output bit that is ever X or Z in 12 cycles
  logic [72:0] unknown;
  int total = 0;
  int windows = 0;

  task automatic watch(input string name);
    int bits = 0;
    unknown = '0;
    repeat (2) @(negedge clk);
    repeat (12) begin
      #4;
      for (int i = 0; i < 64; i++) unknown[i] |= $isunknown(en[i]);
      for (int i = 0; i < 7; i++) unknown[64+i] |= $isunknown(count[i]);
      unknown[71] |= $isunknown(flag_lo);
      unknown[72] |= $isunknown(flag_hi);
      @(negedge clk);
    end
    foreach (unknown[i]) bits += unknown[i];
    $display("window %s: %0d unknown", name, bits);
    total += bits;
    windows++;
  endtask

  initial begin
    // start-up: every input unknown until the power-on reset, flags until the comparators have run
    #2 rst_n = 1'b0;
    cycle(3);
    flag_lo_in = 1'b0;
    flag_hi_in = 1'b0;
    cycle(2);
    override = 1'b0;
    code_in  = 7'd100;
    cycle(3);
    rst_n    = 1'b1;
    toggling = 1'b1;
    watch("start-up");

    // mid-run, asserted in the low phase of CLK with the code raised and the flags toggling
    toggling   = 1'b0;
    flag_lo_in = 1'b1;
    flag_hi_in = 1'b0;
    cycle(6);
    toggling = 1'b1;
    cycle(2);
    require("code raised before the mid-run reset", count > 0);
    @(negedge clk);
    #2 rst_n = 1'b0;
    cycle(3);
    rst_n = 1'b1;
    watch("mid-run");

    // OVERRIDE high across the reset
    toggling   = 1'b0;
    flag_lo_in = 1'b0;
    flag_hi_in = 1'b0;
    override   = 1'b1;
    cycle(4);
    require("forced code before the reset", count == 7'd64);
    rst_n = 1'b0;
    cycle(2);
    rst_n    = 1'b1;
    toggling = 1'b1;
    watch("override");
    override = 1'b0;

    // a pulse shorter than a clock phase while the code releases
    cycle(20);
    require("code raised before the short pulse", count > 0);
    @(negedge clk);
    #1 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    watch("short pulse");

    // a held code released into the high flag, reset while it steps down by units
    toggling   = 1'b0;
    flag_lo_in = 1'b0;
    flag_hi_in = 1'b0;
    override   = 1'b1;
    code_in    = 7'd28;
    cycle(20);
    override   = 1'b0;
    flag_hi_in = 1'b1;
    cycle(7);
    require("unit steps before the reset", count == 7'd26);
    @(negedge clk);
    #2 rst_n = 1'b0;
    cycle(2);
    rst_n    = 1'b1;
    toggling = 1'b1;
    watch("unit steps");

    $display("%0d windows, %0d unknown outputs", windows, total);
    $finish;
  end

endmodule
