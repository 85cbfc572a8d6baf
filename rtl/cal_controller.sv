// Wake-up sequencer and offset search for the 63 comparators.
// After reset the comparators sit on their own taps for N_SETTLE falling edges, then
// all 63 trims are found at once by a five-step successive approximation, MSB first
// and one decision per falling edge, and the inputs go back to vin. Every register is
// clocked on the falling edge, so a new trial settles while the latches reset. Once
// converting is set nothing here changes until the next reset, so the clock is gated.

module cal_controller #(
  parameter int COMPARATORS = 63,
  parameter int N_SETTLE    = 6
) (
  input  logic                         clk,
  input  logic                         resetn,
  input  logic                         cal_en,
  input  logic [COMPARATORS-1:0]       dout,
  output logic [COMPARATORS-1:0][4:0]  trim,
  output logic                         cal,
  output logic                         sel,
  output logic                         converting
);

  localparam int COUNT_WIDTH = $clog2(N_SETTLE + 1);

  // Every register resets to zero, so sel is kept as its complement. A simulation
  // that starts from zeros with reset held (Verilator under d_cosim sees no reset
  // edge at time zero) then shows the reset outputs before the first clock edge.
  logic                   settled;
  logic [COUNT_WIDTH-1:0] settle_count;
  logic [4:0]             decide;
  logic                   on_vin;
  logic                   on_vin_settled;
  logic                   gated_clk;

  assign sel = ~on_vin;

  // clock gate
  // The gated clock parks low, and the edge that sets converting still passes,
  // because the gate only sees the new enable during the following low phase.
  clock_gate gate (
    .clk       (clk),
    .enable    (~converting),
    .gated_clk (gated_clk)
  );

  // sequencing
  always_ff @(negedge gated_clk or negedge resetn) begin
    if (!resetn) begin
      settled      <= 1'b0;
      settle_count <= '0;
      decide       <= '0;
      cal          <= 1'b0;
      on_vin       <= 1'b0;
    end else begin
      decide <= decide >> 1;

      if (!settled) begin
        cal          <= cal_en;
        settle_count <= settle_count + 1'b1;
        if (settle_count == COUNT_WIDTH'(N_SETTLE - 1)) begin
          settled <= 1'b1;
          if (cal_en) decide <= 5'b10000;
          else        on_vin <= 1'b1;
        end
      end

      if (decide[0]) begin
        cal    <= 1'b0;
        on_vin <= 1'b1;
      end
    end
  end

  // Trims are held as two's complement t, which is zero at reset. The search works
  // on u = t + 16, whose MSB is the complement of t[4]: the decision for bit b is
  // written into u[b] and the next trial bit u[b-1] is set.
  for (genvar k = 0; k < COMPARATORS; k++) begin : search
    always_ff @(negedge gated_clk or negedge resetn) begin
      if (!resetn) begin
        trim[k] <= '0;
      end else begin
        if (decide[4]) trim[k][4] <= ~dout[k];
        for (int b = 3; b >= 0; b--) begin
          if (decide[b + 1])  trim[k][b] <= 1'b1;
          else if (decide[b]) trim[k][b] <= dout[k];
        end
      end
    end
  end

  // conversion start
  // The first strobe after the inputs return to vin comes 2.5 ns after the switch, which
  // kicks the pin, so that sample is dropped and conversion counts from the next one.
  always_ff @(negedge gated_clk or negedge resetn) begin
    if (!resetn) begin
      on_vin_settled <= 1'b0;
      converting     <= 1'b0;
    end else begin
      on_vin_settled <= on_vin;
      converting     <= on_vin_settled;
    end
  end

endmodule
