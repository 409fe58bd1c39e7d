`timescale 1ns / 1ps

module seq_bench;

  localparam realtime PERIOD  = 62.5;
  localparam realtime QUARTER = PERIOD / 4;
  localparam realtime RUNT    = 5.0;  // shorter than a quarter period
  localparam int LONGEST = 30;        // cycles of the longest EN pulse
  localparam int ASLEEP  = 32;        // cycles that CLK stays stopped after EN falls
  localparam int AWAKE   = 70;        // cycles held awake, past the wrap of a 6-bit count

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  bit   clock_on = 1'b0;
  logic [3:0] actual, expected;       // bias_en, rf_en, settle, ready

  int failures = 0;
  int checks   = 0;

  seq dut (
    .clk, .rst_n, .en,
    .bias_en(actual[3]), .rf_en(actual[2]), .settle(actual[1]), .ready(actual[0])
  );

  seq_model model (
    .clk, .rst_n, .en,
    .bias_en(expected[3]), .rf_en(expected[2]), .settle(expected[1]), .ready(expected[0])
  );

  // CLOCK
  // Edges sit a quarter and three quarters into each period, so stimulus on the period
  // boundary is mid-low and half a period later mid-high.
  always begin
    #(QUARTER)     if (clock_on) clk = 1'b1;
    #(2 * QUARTER) if (clock_on) clk = 1'b0;
    #(QUARTER);
  end

  // CHECKS
  task automatic compare(string event_name);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= 20)
        $display("%0.3f ns, %s: bias_en rf_en settle ready = %b, model %b",
                 $realtime, event_name, actual, expected);
    end
  endtask

  always @(clk) #1 compare("clock edge");
  always @(en, rst_n) #1 compare("EN or RST_N");

  // STIMULUS HELPERS
  function automatic longint phase_ps();
    return longint'($realtime * 1000) % longint'(PERIOD * 1000);
  endfunction

  task automatic align();
    #((PERIOD * 1000 - phase_ps()) / 1000.0);
  endtask

  task automatic wake_after(realtime delay);
    align();
    en = 1'b1;
    clock_on = 1'b1;
    #(delay);
  endtask

  task automatic run_and_sleep();
    #(AWAKE * PERIOD);
    en = 1'b0;
    #(PERIOD);
  endtask

  task automatic stay_stopped();
    repeat (ASLEEP) begin
      #(PERIOD);
      compare("CLK stopped");
    end
  endtask

  initial begin
    // POWER-UP
    // Inputs are undriven until the first period, so the clear sees a falling edge.
    #(PERIOD);
    rst_n = 1'b0;
    en = 1'b0;
    #(PERIOD);
    rst_n = 1'b1;
    #(PERIOD);
    compare("idle");

    // EN PULSES
    // A pulse rises mid-low or mid-high and spans exactly its length in rising edges. Length 0
    // is a runt with no edge.
    for (int length = 0; length <= LONGEST; length++)
      for (int high = 0; high < 2; high++) begin
        align();
        clock_on = 1'b1;
        if (high) #(2 * QUARTER);
        en = 1'b1;
        if (length == 0) #(RUNT);
        else             #(length * PERIOD);
        en = 1'b0;
        #(3 * PERIOD);
      end

    // EN FALLS AS CLK STOPS
    // CLK starts with EN. It then stops low on the edge where EN falls, stops high on the
    // edge where EN falls, or stops low or high a period before EN falls.
    for (int length = 0; length <= LONGEST; length++)
      for (int stop = 0; stop < 4; stop++) begin
        align();
        en = 1'b1;
        clock_on = 1'b1;
        if (stop == 0 && length > 0) begin
          #(length * PERIOD - 2 * QUARTER);
          clock_on = 1'b0;
          #(QUARTER);
          clk = 1'b0;
        end else
          #(length * PERIOD);
        case (stop)
          0: begin
            clock_on = 1'b0;
            en = 1'b0;
          end
          1: begin
            clock_on = 1'b0;
            #(QUARTER);
            clk = 1'b1;
            en = 1'b0;
          end
          2: begin
            clock_on = 1'b0;
            #(PERIOD);
            en = 1'b0;
          end
          3: begin
            #(2 * QUARTER);
            clock_on = 1'b0;
            #(PERIOD);
            en = 1'b0;
          end
        endcase
        stay_stopped();
      end

    // RST_N LOW IN EVERY PHASE
    // RST_N falls mid-low, on a rising edge or mid-high, is held three periods with EN high
    // and CLK running, and is released mid-low for a whole timeline.
    for (int length = 0; length <= LONGEST; length++)
      for (int phase = 0; phase < 3; phase++) begin
        wake_after(length * PERIOD + phase * QUARTER);
        rst_n = 1'b0;
        align();
        #(3 * PERIOD);
        rst_n = 1'b1;
        run_and_sleep();
      end

    // RST_N LOW WITH CLK STOPPED
    for (int length = 0; length <= LONGEST; length++) begin
      wake_after(length * PERIOD);
      clock_on = 1'b0;
      #(PERIOD);
      rst_n = 1'b0;
      stay_stopped();
      rst_n = 1'b1;
      #(PERIOD);
      clock_on = 1'b1;
      #(AWAKE * PERIOD);
      en = 1'b0;
      clock_on = 1'b0;
      #(PERIOD);
    end

    // EN LOW FOR A RUNT
    // The timeline must restart from the new rise.
    for (int length = 0; length <= LONGEST; length++) begin
      wake_after(length * PERIOD);
      en = 1'b0;
      #(RUNT);
      en = 1'b1;
      run_and_sleep();
    end

    #(PERIOD);
    if (checks == 0) failures++;
    $display("comparisons: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
