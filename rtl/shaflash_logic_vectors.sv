// shaflash_logic seen as one input and one output vector, highest bit first, for
// the d_cosim wrappers.

module shaflash_logic_vectors (
  input  wire [65:0]  in_bits,   // {dout[62:0], cal_en, resetn, clk_logic}
  output wire [323:0] out_bits   // {trim[62][4:0], ..., trim[0][4:0], cal, sel, valid, code[5:0]}
);

  wire [314:0] trim;
  wire         cal;
  wire         sel;
  wire         valid;
  wire [5:0]   code;

  shaflash_logic logic_top (
    .clk_logic (in_bits[0]),
    .resetn    (in_bits[1]),
    .cal_en    (in_bits[2]),
    .dout      (in_bits[65:3]),
    .trim      (trim),
    .cal       (cal),
    .sel       (sel),
    .valid     (valid),
    .code      (code)
  );

  assign out_bits = {trim, cal, sel, valid, code};

endmodule
