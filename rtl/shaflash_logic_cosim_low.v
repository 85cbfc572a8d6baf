// d_cosim top around shaflash_logic for the trims of comparators 31 to 0, built by
// ngspice vlnggen. It runs beside shaflash_logic_cosim_high on the same inputs (see
// there for why the logic is split), and its slices follow the same rules.

module shaflash_logic_cosim_low (
  input  wire [21:0] in_bits_2,
  input  wire [21:0] in_bits_1,
  input  wire [21:0] in_bits_0,
  output wire [31:0] out_bits_4,
  output wire [31:0] out_bits_3,
  output wire [31:0] out_bits_2,
  output wire [31:0] out_bits_1,
  output wire [31:0] out_bits_0
);

  wire [323:0] all_bits;

  shaflash_logic_vectors vectors (
    .in_bits  ({in_bits_2, in_bits_1, in_bits_0}),
    .out_bits (all_bits)
  );

  // trim[31:0], which sit below the nine flag bits
  assign {out_bits_4, out_bits_3, out_bits_2, out_bits_1, out_bits_0} = all_bits[168:9];

  /* verilator lint_off UNUSEDSIGNAL */
  wire [154:0] high_trims = all_bits[323:169];
  wire [8:0]   flags      = all_bits[8:0];
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
