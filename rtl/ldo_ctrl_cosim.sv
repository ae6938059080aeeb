`timescale 1ns / 1ps

// d_cosim passes each port as one 32-bit word with its first bridge element
// as the most significant bit, so no port is wider than 32 bits and every
// range ascends, which makes index i element i of the bridge list
module ldo_ctrl_cosim (
    input  logic [0:11] in,
    output logic [0:31] en_low,
    output logic [0:31] en_high,
    output logic [0:8]  status
);

  logic [ 6:0] code_in;
  logic [63:0] en;
  logic [ 6:0] count;

  for (genvar i = 0; i < 7; i++) begin : g_code
    assign code_in[i] = in[5+i];
    assign status[i]  = count[i];
  end

  for (genvar i = 0; i < 32; i++) begin : g_en
    assign en_low[i]  = en[i];
    assign en_high[i] = en[32+i];
  end

  ldo_ctrl dut (
      .CLK       (in[0]),
      .RST_N     (in[1]),
      .FLAG_LO_IN(in[2]),
      .FLAG_HI_IN(in[3]),
      .OVERRIDE  (in[4]),
      .CODE_IN   (code_in),
      .EN        (en),
      .COUNT     (count),
      .FLAG_LO   (status[7]),
      .FLAG_HI   (status[8])
  );

endmodule
