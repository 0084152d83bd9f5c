`timescale 1ns/1ps
module reset_tb;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        START = 1'b0;
  logic [10:0] LIMIT = 11'd400;
  logic        READY = 1'b1;
  logic [15:0] MON = 16'h0000;
  logic [3:0]  HOST_A = 4'h9;
  logic        HOST_WE = 1'b1;
  logic [15:0] HOST_D = 16'hc35a;
  logic        HOST_TM = 1'b0;
  logic        HOST_MCAP = 1'b1;
  logic [3:0]  A;
  logic        WE;
  logic [15:0] D;
  logic        TM, MCAP, BUSY, DONE, ABORTED;
  logic [15:0] WEAK;

  sequencer dut (.*);

  always #10 CLK = ~CLK;

  logic [41:0] outputs;
  logic [41:0] unknown = '0;
  int          unknown_outputs;

  assign outputs = {A, WE, D, TM, MCAP, BUSY, DONE, ABORTED, WEAK};

  // record every output bit that is ever x or z
  task automatic sample;
    for (int i = 0; i < 42; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  initial begin
    // reset before the first edge, while every register is still unknown
    #3 RST_N = 1'b0;
    #1 sample();
    repeat (2) @(posedge CLK);
    #3 sample();
    RST_N = 1'b1;

    // idle with the host inputs passed through
    repeat (6) begin
      @(posedge CLK);
      #3 sample();
    end

    // busy, waiting for a READY that has been high
    START = 1'b1;
    @(posedge CLK);
    #3 sample();
    START = 1'b0;
    repeat (12) begin
      @(posedge CLK);
      #3 sample();
    end

    unknown_outputs = 0;
    for (int i = 0; i < 42; i++) unknown_outputs += int'(unknown[i]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
