`timescale 1ns/1ps

module frequency_tb;

  import colwear_model_pkg::*;

  localparam real CLOCK_NS = 20.0;
  localparam int SKIPPED_EDGES = 2;
  localparam int MEASURED_PERIODS = 8;
  // a period of up to about 450 ns still gives its MON edges within the limit
  localparam int CYCLE_LIMIT = 4000;

  logic        EN = 1'b0;
  logic        CLK = 1'b0;
  logic [3:0]  A = '0;
  logic        WE = 1'b0;
  logic [15:0] D = '0;
  logic        TM = 1'b0;
  logic        MCAP = 1'b0;
  wire         READY;
  wire  [15:0] Q;
  wire  [15:0] MON;

  int  word;
  int  column;
  int  data;
  int  mcap;
  real shift_mv;
  real rise [SKIPPED_EDGES + MEASURED_PERIODS + 1];
  wire watched = MON[column];

  colwear_model dut (.*);

  always #(CLOCK_NS / 2.0) CLK = ~CLK;

  function automatic real number_plusarg(string name, bit required, real fallback);
    string text;

    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "frequency_tb: +%s is required", name);
      return fallback;
    end
    if (!is_number(text)) $fatal(1, "frequency_tb: garbled +%s=%s", name, text);
    return text.atoreal();
  endfunction

  function automatic int integer_plusarg(string name, int low, int high);
    real value = number_plusarg(name, 1'b1, 0.0);

    if (value != $rtoi(value) || value < low || value > high)
      $fatal(1, "frequency_tb: +%s must be an integer from %0d to %0d", name, low, high);
    return $rtoi(value);
  endfunction

  initial begin
    word = integer_plusarg("word", 0, WORDS - 1);
    column = integer_plusarg("column", 0, COLUMNS - 1);
    data = integer_plusarg("data", 0, 1);
    mcap = integer_plusarg("mcap", 0, 1);
    shift_mv = number_plusarg("shift_mv", 1'b0, 0.0);

    // wake up, after the model has loaded its parameters
    @(negedge CLK);
    dut.set_shift(word, column, data, shift_mv / 1000.0);
    EN = 1'b1;
    wait (READY === 1'b1);

    @(negedge CLK);
    A = word[3:0];
    WE = 1'b1;
    D = {16{data[0]}};

    // test mode on the next edge, this column alone
    @(negedge CLK);
    WE = 1'b0;
    TM = 1'b1;
    MCAP = mcap[0];
    D = 16'h0001 << column;

    foreach (rise[index]) begin
      @(posedge watched);
      if (watched !== 1'b1) $fatal(1, "frequency_tb: MON[%0d] is unknown", column);
      rise[index] = $realtime;
    end

    $display("model_period_ns = %.6f",
             (rise[SKIPPED_EDGES + MEASURED_PERIODS] - rise[SKIPPED_EDGES]) / (MEASURED_PERIODS * DIVIDE));
    $finish(0);
  end

  initial begin
    repeat (CYCLE_LIMIT) @(posedge CLK);
    $fatal(1, "frequency_tb: too few MON edges in %0d cycles", CYCLE_LIMIT);
  end

endmodule
