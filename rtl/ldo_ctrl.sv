`timescale 1ns / 1ps

module ldo_ctrl #(
    parameter int S0   = 4,
    parameter int SMAX = 16,
    parameter int D    = 8,
    parameter int R    = 11,
    parameter int W    = 1,
    parameter int P    = 5
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        FLAG_LO_IN,
    input  logic        FLAG_HI_IN,
    input  logic        OVERRIDE,
    input  logic [ 6:0] CODE_IN,
    output logic [63:0] EN,
    output logic [ 6:0] COUNT,
    output logic        FLAG_LO,
    output logic        FLAG_HI
);

  localparam int CODE_MAX = 64;
  localparam int SHIFT_MAX = $clog2(SMAX / S0);
  localparam int SHIFT_BITS = (SHIFT_MAX > 0) ? $clog2(SHIFT_MAX + 1) : 1;
  localparam int WAIT_BITS = (W > 0) ? $clog2(W + 1) : 1;
  localparam int TIMER_MAX = (D > R - 1) ? D : R - 1;
  localparam int TIMER_BITS = $clog2(TIMER_MAX + 1);
  localparam int PACE_BITS = (P > 1) ? $clog2(P) : 1;

  // every register takes the falling edge of CLK, as the rising edge of clk_n
  logic clk_n;
  assign clk_n = ~CLK;

  // reset synchroniser, asserted asynchronously
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge clk_n or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // flag registers, never gated
  always_ff @(posedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      FLAG_LO <= 1'b0;
      FLAG_HI <= 1'b0;
    end else begin
      FLAG_LO <= FLAG_LO_IN;
      FLAG_HI <= FLAG_HI_IN;
    end
  end

  // state
  logic [           6:0] code;
  logic [SHIFT_BITS-1:0] shift;
  logic [ WAIT_BITS-1:0] wait_count;
  logic [TIMER_BITS-1:0] timer;
  logic                  climbing;
  logic [ PACE_BITS-1:0] pace;

  // the gate must wake on the raw flag inputs, which settle in the high phase of CLK
  logic clock_enable;
  logic gated_clk;

  assign clock_enable = OVERRIDE | FLAG_LO_IN | FLAG_HI_IN | (code != '0) | (shift != '0)
                      | (wait_count != '0) | (timer != '0) | climbing | (pace != '0);

  ldo_ctrl_clock_gate gate (
      .clk      (clk_n),
      .enable   (clock_enable),
      .gated_clk(gated_clk)
  );

  // next state
  logic [           7:0] step;
  logic [           7:0] sum;
  logic [           6:0] code_stepped;
  logic [           6:0] code_forced;
  logic [           6:0] code_next;
  logic [SHIFT_BITS-1:0] shift_next;
  logic [ WAIT_BITS-1:0] wait_next;
  logic [TIMER_BITS-1:0] timer_next;
  logic                  climbing_next;
  logic [ PACE_BITS-1:0] pace_next;

  assign step = 8'(S0) << shift;
  assign sum  = {1'b0, code} + step;

  assign code_stepped = (sum > 8'(CODE_MAX)) ? 7'(CODE_MAX) : sum[6:0];
  assign code_forced  = (CODE_IN > 7'(CODE_MAX)) ? 7'(CODE_MAX) : CODE_IN;

  always_comb begin
    code_next     = code;
    shift_next    = shift;
    wait_next     = (wait_count != '0) ? wait_count - 1'b1 : '0;
    timer_next    = TIMER_BITS'(D);
    climbing_next = climbing;
    pace_next     = (pace != '0) ? pace - 1'b1 : '0;

    if (OVERRIDE) begin
      code_next     = code_forced;
      shift_next    = '0;
      wait_next     = '0;
      climbing_next = 1'b0;
      pace_next     = '0;
    end else if (FLAG_LO_IN) begin
      if (wait_count == '0) begin
        code_next     = code_stepped;
        shift_next    = (shift < SHIFT_BITS'(SHIFT_MAX)) ? shift + 1'b1 : shift;
        wait_next     = WAIT_BITS'(W);
        climbing_next = 1'b1;
      end
    end else if (FLAG_HI_IN) begin
      shift_next = '0;
      // halving only after step-ups, because one halving of a held code drops more current
      // than the recovering analog loop can take over
      if (climbing) begin
        if (wait_count == '0) begin
          code_next = code >> 1;
          wait_next = WAIT_BITS'(W);
        end
      end else if (pace == '0 && code != '0) begin
        code_next = code - 1'b1;
        pace_next = PACE_BITS'(P - 1);
      end
    end else begin
      shift_next = '0;
      if (code == '0) begin
        timer_next = '0;
      end else if (timer != '0) begin
        timer_next = timer - 1'b1;
      end else begin
        code_next     = code - 1'b1;
        timer_next    = (code == 7'd1) ? '0 : TIMER_BITS'(R - 1);
        climbing_next = 1'b0;
      end
    end

    if (code_next == '0) climbing_next = 1'b0;
  end

  // gated registers
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= '0;
      shift      <= '0;
      wait_count <= '0;
      timer      <= '0;
      climbing   <= 1'b0;
      pace       <= '0;
    end else begin
      code       <= code_next;
      shift      <= shift_next;
      wait_count <= wait_next;
      timer      <= timer_next;
      climbing   <= climbing_next;
      pace       <= pace_next;
    end
  end

  // outputs
  assign COUNT = code;

  always_comb begin
    for (int i = 0; i < 64; i++) EN[i] = (code > 7'(i));
  end

endmodule
