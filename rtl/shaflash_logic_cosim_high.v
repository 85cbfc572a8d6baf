// d_cosim top around shaflash_logic for the trims of comparators 62 to 32 and the
// flags, built by ngspice vlnggen.
//
// ngspice-45 keeps the tokens of an XSPICE instance line in a table of 512 entries
// and reads the line twice, so a line of more than about 250 ports writes past the
// table. The logic therefore runs as two d_cosim instances of the same RTL with the
// same inputs, this one and shaflash_logic_cosim_low, each driving part of the
// outputs. The vlnggen shim keeps its output state in statics, so each part is a
// library of its own.
//
// The vectors are cut into slices of 17 to 32 bits, highest slice first. The shim
// handles only ports of up to 32 bits, and Verilator lists ports by width class
// before declaration order, so slices of one class keep the declared order and the
// d_cosim node lists read as the whole vectors.

module shaflash_logic_cosim_high (
  input  wire [21:0] in_bits_2,
  input  wire [21:0] in_bits_1,
  input  wire [21:0] in_bits_0,
  output wire [23:0] out_bits_5,
  output wire [27:0] out_bits_4,
  output wire [27:0] out_bits_3,
  output wire [27:0] out_bits_2,
  output wire [27:0] out_bits_1,
  output wire [27:0] out_bits_0
);

  wire [323:0] all_bits;

  shaflash_logic_vectors vectors (
    .in_bits  ({in_bits_2, in_bits_1, in_bits_0}),
    .out_bits (all_bits)
  );

  // trim[62:32] and the flags; the low part drives trim[31:0]
  assign {out_bits_5, out_bits_4, out_bits_3, out_bits_2, out_bits_1, out_bits_0} =
    {all_bits[323:169], all_bits[8:0]};

  /* verilator lint_off UNUSEDSIGNAL */
  wire [159:0] low_trims = all_bits[168:9];
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
