// Thermometer-to-binary decoder on the rising edge.
// The NOR output latches hold the decision of strobe k through the reset phase, so
// the rising edge k+1 registers dout straight from the comparators. The code is then
// the number of ones among the 63 bits, counted in groups of eight on one edge and
// summed on the next, which also makes it tolerant of bubbles.

module thermo_decoder (
  input  logic        clk,
  input  logic        resetn,
  input  logic [62:0] dout,
  input  logic        converting,
  output logic [5:0]  code,
  output logic        valid
);

  localparam int GROUPS = 8;

  logic [62:0]             dout_rise;
  logic                    converting_rise;
  logic [GROUPS-1:0][3:0]  group_count;
  logic                    converting_counted;
  logic [GROUPS-1:0][3:0]  group_ones;
  logic [5:0]              total;

  // group counts
  for (genvar g = 0; g < GROUPS; g++) begin : group
    localparam int WIDTH = (g == GROUPS - 1) ? 63 - 8 * g : 8;

    logic [3:0] ones;

    always_comb begin
      ones = '0;
      for (int i = 0; i < WIDTH; i++)
        ones = ones + 4'(dout_rise[8 * g + i]);
    end

    assign group_ones[g] = ones;
  end

  // sum of groups
  always_comb begin
    total = '0;
    for (int g = 0; g < GROUPS; g++)
      total = total + 6'(group_count[g]);
  end

  // converting is a half-cycle path from a falling-edge register, with no logic in
  // between, and it does not move while we convert.
  always_ff @(posedge clk or negedge resetn) begin
    if (!resetn) begin
      dout_rise          <= '0;
      converting_rise    <= 1'b0;
      group_count        <= '0;
      converting_counted <= 1'b0;
      code               <= '0;
      valid              <= 1'b0;
    end else begin
      dout_rise          <= dout;
      converting_rise    <= converting;
      group_count        <= group_ones;
      converting_counted <= converting_rise;
      code               <= total;
      valid              <= converting_counted;
    end
  end

endmodule
