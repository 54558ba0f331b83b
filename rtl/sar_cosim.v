module sar_cosim (
    input  [6:0]  in_vec,
    output [16:0] out_a,
    output [31:0] out_b,
    output [31:0] out_c,
    output [31:0] out_d,
    output [31:0] out_e,
    output [31:0] out_f,
    output [31:0] out_g,
    output [31:0] out_h
);

  // The vlnggen shim tests output bits with (1 << i) on an int, so a port
  // wider than 32 bits reads wrong or fails to build. out_vec is therefore
  // split into words, declared most significant first.
  wire [240:0] out_vec;

  assign {out_a, out_b, out_c, out_d, out_e, out_f, out_g, out_h} = out_vec;

  sar_logic core (
      .clk       (in_vec[0]),
      .rst_n     (in_vec[1]),
      .cal_en    (in_vec[2]),
      .a_outp    (in_vec[3]),
      .a_outn    (in_vec[4]),
      .b_outp    (in_vec[5]),
      .b_outn    (in_vec[6]),
      .ctrl_a    (out_vec[114:0]),
      .ctrl_b    (out_vec[229:115]),
      .dout      (out_vec[239:230]),
      .dout_valid(out_vec[240])
  );

endmodule
