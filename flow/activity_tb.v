// Conversion activity of the routed logic, for the power report at tt
`timescale 1ns / 1ps

module activity_tb;

  localparam real PERIOD = 5.0;
  localparam real DOUT_DELAY = 0.5;
  localparam integer SAMPLES = 128;
  localparam integer TONE_CYCLES = 61;
  localparam integer RECORD_CYCLES = 128;

  reg clk_logic = 1'b0;
  reg resetn = 1'b0;
  reg cal_en = 1'b1;
  reg [62:0] dout = 63'b0;

  wire [314:0] trim;
  wire cal;
  wire sel;
  wire valid;
  wire [5:0] code;

  shaflash_logic dut (
    .clk_logic (clk_logic),
    .resetn    (resetn),
    .cal_en    (cal_en),
    .dout      (dout),
    .trim      (trim),
    .cal       (cal),
    .sel       (sel),
    .valid     (valid),
    .code      (code)
  );

  always #(PERIOD / 2) clk_logic = ~clk_logic;

`ifdef ACTIVITY_SDF
  initial $sdf_annotate(`ACTIVITY_SDF, dut);
`endif

  // tone and its ideal thermometer code
  real vin [0:SAMPLES-1];
  integer ones [0:SAMPLES-1];
  integer n, k;

  initial begin
    for (n = 0; n < SAMPLES; n = n + 1) begin
      vin[n] = 0.356 + 0.228 * $sin(2.0 * 3.14159265358979 * TONE_CYCLES * n / SAMPLES);
      ones[n] = 0;
      for (k = 1; k <= 63; k = k + 1)
        if (vin[n] > 0.100 + 0.008 * k) ones[n] = ones[n] + 1;
    end
  end

  // ideal comparators
  // While sel is high every comparator sits on its own tap, so vin less the tap is zero
  // and the decision is taken as low.
  integer sample = 0;
  integer tap;
  integer expected [0:3];

  initial begin
    expected[0] = -1;
    expected[1] = -1;
    expected[2] = -1;
    expected[3] = -1;
  end

  always @(posedge clk_logic) begin
    #(DOUT_DELAY);
    for (tap = 1; tap <= 63; tap = tap + 1)
      dout[tap - 1] <= !sel && (vin[sample] > 0.100 + 0.008 * tap);
    expected[3] = expected[2];
    expected[2] = expected[1];
    expected[1] = expected[0];
    expected[0] = sel ? -1 : ones[sample];
    sample <= (sample + 1) % SAMPLES;
  end

  // code check
  // The code registered at a rising edge belongs to the sample put on dout three edges
  // before. It is read just ahead of the next edge, which leaves room for the clock tree
  // and output buffers of a timed run.
  integer checked = 0;
  integer mismatches = 0;

  always @(posedge clk_logic) begin
    #(PERIOD - 0.5);
    if (valid && expected[3] >= 0) begin
      checked = checked + 1;
      if (code !== expected[3]) begin
        mismatches = mismatches + 1;
        if (mismatches <= 5)
          $display("mismatch at %0.2f ns: code %0d, expected %0d", $realtime, code, expected[3]);
      end
    end
  end

  reg cal_seen = 1'b0;

  always @(posedge cal) cal_seen = 1'b1;

  // reset, calibration, then the record
  // The dump opens 1 ns before a rising edge and spans a whole number of cycles. It goes
  // down into every cell, because OpenSTA annotates instance pins, which the VCD holds as
  // the ports of each cell's scope.
  initial begin
    repeat (3) @(posedge clk_logic);
    #(DOUT_DELAY);
    resetn = 1'b1;

    @(posedge valid);
    repeat (4) @(posedge clk_logic);
    #(PERIOD - 1.0);
    $dumpfile(`ACTIVITY_VCD);
    $dumpvars(0, dut);
    #(RECORD_CYCLES * PERIOD);
    $dumpflush;
    $display("calibration ran %b, trim[0] %b, sel %b, valid %b, codes checked %0d, mismatches %0d",
             cal_seen, trim[4:0], sel, valid, checked, mismatches);
    $display("record %0.1f ns to %0.1f ns", $realtime - RECORD_CYCLES * PERIOD, $realtime);
    $finish;
  end

endmodule
