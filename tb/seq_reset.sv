`timescale 1ns / 1ps

module seq_reset;

  localparam realtime PERIOD = 62.5;
  localparam int CASES = 6;
  localparam int HELD  = 8;          // cycles held clear after power-up
  localparam int AWAKE = 30;         // cycles awake after the release

  // POWER-UP CASES
  // Every input is undriven until power-up. Then RST_N low (cases 0 to 2) or EN low (cases
  // 3 to 5) holds the sequencer clear, while the other input is high or still undriven and
  // CLK runs or stays low until the release.
  localparam logic [CASES-1:0] BY_RESET = 6'b000_111;
  localparam logic [CASES-1:0] OTHER_X  = 6'b100_100;
  localparam logic [CASES-1:0] CLOCKED  = 6'b101_101;

  logic powered = 1'b0;
  logic tick = 1'b0;
  logic [CASES-1:0] gate = '0;
  logic [CASES-1:0] clk, rst_n, en;
  logic [3:0] outputs [CASES];       // bias_en, rf_en, settle, ready
  int unknown_outputs = 0;
  int samples = 0;

  always begin
    #(PERIOD / 4) tick = 1'b1;
    #(PERIOD / 2) tick = 1'b0;
    #(PERIOD / 4);
  end

  for (genvar index = 0; index < CASES; index++) begin : cases
    assign clk[index] = powered ? tick & gate[index] : 1'bx;

    seq dut (
      .clk(clk[index]), .rst_n(rst_n[index]), .en(en[index]),
      .bias_en(outputs[index][3]), .rf_en(outputs[index][2]),
      .settle(outputs[index][1]), .ready(outputs[index][0])
    );
  end

  task automatic count_unknown();
    samples++;
    for (int index = 0; index < CASES; index++)
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if (outputs[index][bit_index] !== 1'b0 && outputs[index][bit_index] !== 1'b1) begin
          unknown_outputs++;
          if (unknown_outputs <= 20)
            $display("%0.3f ns, case %0d: output %0d of bias_en rf_en settle ready is %b",
                     $realtime, index, 3 - bit_index, outputs[index][bit_index]);
        end
  endtask

  // Samples fall a nanosecond after each clock edge and each change of an input.
  always @(tick) if (powered) #1 count_unknown();

  initial begin
    rst_n = 'x;
    en = 'x;

    // POWER-UP
    #(PERIOD);
    powered = 1'b1;
    gate = CLOCKED;
    rst_n = ~BY_RESET;
    en = BY_RESET;
    for (int index = 0; index < CASES; index++)
      if (OTHER_X[index]) begin
        if (BY_RESET[index]) en[index] = 1'bx;
        else rst_n[index] = 1'bx;
      end
    #1 count_unknown();
    #(HELD * PERIOD - 1);

    // RELEASE
    rst_n = '1;
    en = '1;
    gate = '1;
    #1 count_unknown();
    #(AWAKE * PERIOD - 1);

    // EN FALLS WITH CLK STOPPED
    gate = '0;
    en = '0;
    #1 count_unknown();
    #(PERIOD);
    count_unknown();

    if (samples == 0) unknown_outputs++;
    $display("samples: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
