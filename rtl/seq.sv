// Wake-up sequencer of the Weyquad receiver: bias first, then the RF blocks, then a short settle pulse.
module seq #(
  parameter int RF_AT      = 4,   // clock edges after EN rises
  parameter int SETTLE_ON  = 8,
  parameter int SETTLE_OFF = 12,
  parameter int READY_AT   = 24
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic bias_en,
  output logic rf_en,
  output logic settle,
  output logic ready
);

  // bias_en leaves the synchroniser on the second edge and the count starts on
  // the third, so each threshold is the edge number less three.
  localparam int WIDTH = $clog2(READY_AT);
  localparam int RF_COUNT = RF_AT - 3;
  localparam int SETTLE_ON_COUNT = SETTLE_ON - 3;
  localparam int SETTLE_OFF_COUNT = SETTLE_OFF - 3;
  localparam int READY_COUNT = READY_AT - 3;

  // EN low or RST_N low clears every flop at once, clock or no clock.
  logic clear_n;
  assign clear_n = rst_n & en;

  // SYNCHRONISER
  logic [1:0] sync;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) sync <= '0;
    else          sync <= {sync[0], 1'b1};

  assign bias_en = sync[1];

  // CYCLE COUNT
  logic [WIDTH-1:0] count;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)                 count <= '0;
    else if (bias_en && count < READY_COUNT) count <= count + 1'b1;

  // REGISTERED OUTPUTS
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      rf_en  <= 1'b0;
      settle <= 1'b0;
      ready  <= 1'b0;
    end else begin
      rf_en  <= bias_en && count >= RF_COUNT;
      settle <= bias_en && count >= SETTLE_ON_COUNT && count < SETTLE_OFF_COUNT;
      ready  <= bias_en && count >= READY_COUNT;
    end

endmodule
