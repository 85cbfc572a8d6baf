// d_cosim top around shaflash_logic, built by ngspice vlnggen.
//
// The logic is seen as one 66-bit input vector and one 324-bit output vector,
// highest bit first. The vectors leave this module cut into equal slices of 22 and
// 27 bits, highest slice first. The vlnggen shim of ngspice-45 handles only ports of
// up to 32 bits, and Verilator lists ports by width class before declaration order,
// so slices of one class keep the declared order and the d_cosim node lists read as
// the whole vectors.

module shaflash_logic_cosim (
  input  wire [21:0] in_bits_2,
  input  wire [21:0] in_bits_1,
  input  wire [21:0] in_bits_0,
  output wire [26:0] out_bits_11,
  output wire [26:0] out_bits_10,
  output wire [26:0] out_bits_9,
  output wire [26:0] out_bits_8,
  output wire [26:0] out_bits_7,
  output wire [26:0] out_bits_6,
  output wire [26:0] out_bits_5,
  output wire [26:0] out_bits_4,
  output wire [26:0] out_bits_3,
  output wire [26:0] out_bits_2,
  output wire [26:0] out_bits_1,
  output wire [26:0] out_bits_0
);

  // {dout[62:0], cal_en, resetn, clk_logic}
  wire [65:0]  in_bits = {in_bits_2, in_bits_1, in_bits_0};

  // {trim[62][4:0], ..., trim[0][4:0], cal, sel, valid, code[5:0]}
  wire [323:0] out_bits;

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

  assign {out_bits_11, out_bits_10, out_bits_9, out_bits_8,
          out_bits_7,  out_bits_6,  out_bits_5, out_bits_4,
          out_bits_3,  out_bits_2,  out_bits_1, out_bits_0} = out_bits;

endmodule
