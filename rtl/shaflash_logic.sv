// Logic of the converter: the wake-up calibration and the thermometer decoder.

module shaflash_logic #(
  parameter int N_SETTLE = 6
) (
  input  logic             clk_logic,
  input  logic             resetn,
  input  logic             cal_en,
  input  logic [62:0]      dout,
  output logic [62:0][4:0] trim,
  output logic             cal,
  output logic             sel,
  output logic             valid,
  output logic [5:0]       code
);

  logic converting;

  cal_controller #(
    .COMPARATORS (63),
    .N_SETTLE    (N_SETTLE)
  ) controller (
    .clk        (clk_logic),
    .resetn     (resetn),
    .cal_en     (cal_en),
    .dout       (dout),
    .trim       (trim),
    .cal        (cal),
    .sel        (sel),
    .converting (converting)
  );

  thermo_decoder decoder (
    .clk        (clk_logic),
    .resetn     (resetn),
    .dout       (dout),
    .converting (converting),
    .code       (code),
    .valid      (valid)
  );

endmodule
