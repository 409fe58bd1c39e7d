module seq_model (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic bias_en,
  output logic rf_en,
  output logic settle,
  output logic ready
);

  // TIMELINE
  // Rising edges of CLK counted from the release of EN and RST_N.
  localparam int BIAS_EDGE       = 2;
  localparam int RF_EDGE         = 4;
  localparam int SETTLE_ON_EDGE  = 8;
  localparam int SETTLE_OFF_EDGE = 12;
  localparam int READY_EDGE      = 24;

  int edges = 0;

  always @(posedge clk)
    if (en === 1'b1 && rst_n === 1'b1 && edges < READY_EDGE) edges++;

  // The clear acts on levels, so an edge in the same time step cannot undo it.
  always @(en, rst_n)
    if (en !== 1'b1 || rst_n !== 1'b1) edges = 0;

  // OUTPUTS
  assign bias_en = edges >= BIAS_EDGE;
  assign rf_en   = edges >= RF_EDGE;
  assign settle  = edges >= SETTLE_ON_EDGE && edges < SETTLE_OFF_EDGE;
  assign ready   = edges >= READY_EDGE;

endmodule
