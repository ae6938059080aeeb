`timescale 1ns / 1ps

module ldo_ctrl_tb;

  localparam int D = 8;
  localparam int R = 11;
  localparam int P = 5;

  `include "ldo_ctrl_dut.svh"

  int passed = 0;
  int failed = 0;
  int gated_edges = 0;

  always @(posedge dut.gated_clk) gated_edges++;

  function automatic logic [63:0] thermometer(input int code);
    return (code >= 64) ? '1 : (64'(1) << code) - 64'(1);
  endfunction

  task automatic check(input string what, input int expected);
    if (count === 7'(expected) && en === thermometer(expected)) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: count %0d en %h, expected %0d", what, count, en, expected);
    end
  endtask

  task automatic settle();
    flag_lo_in = 1'b0;
    flag_hi_in = 1'b0;
    override   = 1'b0;
    cycle(D + 64 * R + 8);
  endtask

  int expected;
  int lo_sequence[12] = '{4, 4, 12, 12, 28, 28, 44, 44, 60, 60, 64, 64};
  int hi_sequence[8] = '{32, 32, 16, 16, 8, 8, 4, 4};
  int forced[8] = '{0, 1, 31, 32, 63, 64, 65, 127};
  int edges_before;

  initial begin
    // reset
    rst_n      = 1'b0;
    flag_lo_in = 1'b0;
    flag_hi_in = 1'b0;
    override   = 1'b0;
    code_in    = '0;
    cycle(2);
    if (^{en, count, flag_lo, flag_hi} === 1'bx) begin
      failed++;
      $display("FAIL reset: unknown outputs");
    end else passed++;
    check("reset", 0);
    rst_n = 1'b1;
    cycle(3);
    check("after reset", 0);

    // low flag steps 4, 8, 16, 16 with one idle sample after each
    flag_lo_in = 1'b1;
    foreach (lo_sequence[i]) begin
      cycle();
      check($sformatf("low step %0d", i), lo_sequence[i]);
    end
    if (flag_lo === 1'b1 && flag_hi === 1'b0) passed++;
    else begin
      failed++;
      $display("FAIL flag registers: lo %b hi %b", flag_lo, flag_hi);
    end

    // high flag halves
    flag_lo_in = 1'b0;
    flag_hi_in = 1'b1;
    foreach (hi_sequence[i]) begin
      cycle();
      check($sformatf("halving %0d", i), hi_sequence[i]);
    end

    // both flags set, the low flag wins and the step restarts at S0
    flag_lo_in = 1'b1;
    cycle();
    check("both flags", 8);

    // hold then release
    flag_lo_in = 1'b0;
    flag_hi_in = 1'b0;
    for (int n = 1; n <= D + 8 * R + 4; n++) begin
      cycle();
      expected = (n <= D) ? 8 : 8 - (1 + (n - D - 1) / R);
      if (expected < 0) expected = 0;
      check($sformatf("release sample %0d", n), expected);
    end

    // gate closed once settled
    cycle(4);
    edges_before = gated_edges;
    cycle(40);
    if (gated_edges == edges_before) passed++;
    else begin
      failed++;
      $display("FAIL gating: %0d edges while settled", gated_edges - edges_before);
    end
    check("settled", 0);

    // override clamps at 64 and releases without a jump
    foreach (forced[i]) begin
      override = 1'b1;
      code_in  = 7'(forced[i]);
      cycle();
      expected = (forced[i] > 64) ? 64 : forced[i];
      check($sformatf("override %0d", forced[i]), expected);
      cycle(3);
      check($sformatf("override %0d held", forced[i]), expected);
      override = 1'b0;
      for (int n = 1; n <= D + R + 1; n++) begin
        cycle();
        check($sformatf("release from %0d, sample %0d", forced[i], n),
              (n <= D) ? expected : (expected > 1 + (n - D - 1) / R) ?
                                    expected - 1 - (n - D - 1) / R : 0);
      end
      settle();
    end

    // gating stays closed after the last release
    edges_before = gated_edges;
    cycle(20);
    if (gated_edges == edges_before) passed++;
    else begin
      failed++;
      $display("FAIL gating after override: %0d edges", gated_edges - edges_before);
    end

    // a held code released into the high flag steps one unit every P samples
    override = 1'b1;
    code_in  = 7'd28;
    cycle(100);
    override   = 1'b0;
    flag_hi_in = 1'b1;
    for (int n = 0; n < 28 * P + 5; n++) begin
      cycle();
      expected = 27 - n / P;
      if (expected < 0) expected = 0;
      check($sformatf("unit step from held 28, sample %0d", n), expected);
    end
    flag_hi_in = 1'b0;
    settle();

    // after the hold has run out a high flag steps units, within it the code still halves
    flag_lo_in = 1'b1;
    cycle(5);
    check("climbed", 28);
    flag_lo_in = 1'b0;
    cycle(D + 1);
    check("first release", 27);
    flag_hi_in = 1'b1;
    for (int n = 0; n < 2 * P + 1; n++) begin
      cycle();
      check($sformatf("unit step after release, sample %0d", n), 26 - n / P);
    end
    flag_hi_in = 1'b0;
    flag_lo_in = 1'b1;
    cycle();
    check("step-up from 24", 28);
    flag_lo_in = 1'b0;
    cycle(D - 1);
    flag_hi_in = 1'b1;
    cycle();
    check("halving within the hold", 14);
    flag_hi_in = 1'b0;
    settle();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
