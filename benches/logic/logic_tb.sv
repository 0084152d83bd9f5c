`timescale 1ns/1ps
module logic_tb;

  import colwear_model_pkg::*;

  localparam real CLOCK_NS = 20.0;
  localparam int  SETTLE_CYCLES = 8;
  localparam int  WINDOW_CYCLES = 4096;
  localparam int  WINDOWS = 2 * WORDS * COLUMNS;
  localparam int  TEST_CYCLES = 2_200_000;
  localparam int  HOST_SEED = 7;

  // planted weak cells, one on each half
  localparam int  ZERO_WORD = 5;
  localparam int  ZERO_COLUMN = 3;
  localparam int  ONE_WORD = 11;
  localparam int  ONE_COLUMN = 12;
  localparam real PLANTED_SHIFT = 0.1;

  logic        CLK = 1'b0;
  logic        EN = 1'b0;
  logic        RST_N = 1'b0;
  logic        START = 1'b0;
  logic [10:0] LIMIT = '0;
  logic        READY;
  logic [15:0] MON;
  logic [15:0] macro_mon;
  logic        fast_mon = 1'b0;
  logic        toggle = 1'b0;
  logic [15:0] Q;
  logic [3:0]  HOST_A = '0;
  logic        HOST_WE = 1'b0;
  logic [15:0] HOST_D = '0;
  logic        HOST_TM = 1'b0;
  logic        HOST_MCAP = 1'b0;
  logic [3:0]  A;
  logic        WE;
  logic [15:0] D;
  logic        TM, MCAP, BUSY, DONE, ABORTED;
  logic [15:0] WEAK;

  sequencer dut (.*);

  colwear_model macro (.EN, .CLK, .A, .WE, .D, .TM, .MCAP, .READY, .Q, .MON(macro_mon));

  always #(CLOCK_NS / 2) CLK = ~CLK;

  // A MON that toggles every cycle is the fastest the synchroniser follows, and it
  // gives 2048 rising edges in a window, one more than the count holds.
  always @(negedge CLK) toggle <= ~toggle;
  assign MON = fast_mon ? {16{toggle}} : macro_mon;

  int failures = 0;
  longint cycle = 0;

  task automatic check(bit ok, string what);
    if (!ok) begin
      failures++;
      $display("FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  // offsets, first 16 samples: zero_pct while 0 is stored, one_pct while 1 is
  real offset [2][COLUMNS];

  task automatic load_offsets();
    string file;
    string line;
    int handle;
    int column = 0;
    int sample, seed;
    real zero_pct, one_pct;

    if (!$value$plusargs("offsets=%s", file)) $fatal(1, "logic_tb: no +offsets=FILE");
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "logic_tb: cannot open %s", file);
    while (column < COLUMNS && $fgets(line, handle) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n" || line.substr(0, 5) == "sample") continue;
      if ($sscanf(line, "%d,%d,%f,%f", sample, seed, zero_pct, one_pct) != 4)
        $fatal(1, "logic_tb: %s: unparsed row '%s'", file, line);
      offset[0][column] = zero_pct / 100.0;
      offset[1][column] = one_pct / 100.0;
      column++;
    end
    $fclose(handle);
    if (column < COLUMNS) $fatal(1, "logic_tb: %s has %0d rows, not %0d", file, column, COLUMNS);
  endtask

  function automatic real planted(int word, int column, int half);
    if (half == 0 && word == ZERO_WORD && column == ZERO_COLUMN) return PLANTED_SHIFT;
    if (half == 1 && word == ONE_WORD && column == ONE_COLUMN) return PLANTED_SHIFT;
    return 0.0;
  endfunction

  function automatic real predicted_count(int word, int column, int half);
    real period_ns = period(macro.params, planted(word, column, half), 1'b1, offset[half][column]) * 1e9;
    return WINDOW_CYCLES * CLOCK_NS / (DIVIDE * period_ns);
  endfunction

  // windows as the macro sees them
  int  stored = -1;
  logic [15:0] weak_held;
  bit  weak_moved;
  int  tm_cycles = 0;
  int  tm_low = 0;
  int  windows [2];
  int  count [2][WORDS][COLUMNS];
  logic [3:0]  window_word;
  logic [15:0] window_mask;

  always @(posedge CLK) begin
    cycle++;

    if (RST_N && $isunknown({A, WE, D, TM, MCAP, BUSY, DONE, ABORTED, WEAK}))
      check(0, "unknown sequencer output");

    if (BUSY && WEAK !== weak_held && !weak_moved) begin
      check(0, $sformatf("WEAK moved to %h during a test", WEAK));
      weak_moved = 1'b1;
    end

    // follow the stored half, so the model gets that half's offsets
    if (BUSY && WE && READY) begin
      check(D == '0 || D == '1, $sformatf("write of %h", D));
      if (stored != int'(D[0])) begin
        stored = int'(D[0]);
        for (int column = 0; column < COLUMNS; column++) macro.set_offset(column, offset[stored][column]);
      end
    end

    // the cycle after TM falls only precharges, so TM stays low for two
    if (BUSY && TM && tm_cycles == 0 && windows[0] + windows[1] > 0)
      check(tm_low >= 2, $sformatf("TM low for %0d cycles between windows", tm_low));
    tm_low = BUSY && !TM ? tm_low + 1 : 0;

    if (BUSY && TM) begin
      check(MCAP, "TM without MCAP");
      if (tm_cycles > 0) check(A == window_word && D == window_mask, "address or mask moved in a window");
      window_word = A;
      window_mask = D;
      tm_cycles++;
    end else if (tm_cycles > 0) begin
      if (BUSY) window_done();
      tm_cycles = 0;
    end
  end

  // The window closed on the previous edge, so the sequencer's count is final.
  task automatic window_done();
    int half = stored;
    int index = windows[0] + windows[1];
    int word = index % (WORDS * COLUMNS) / COLUMNS;
    int column = index % COLUMNS;
    real expected;

    if (half < 0) begin
      check(0, "window before any write");
      return;
    end
    check(tm_cycles == SETTLE_CYCLES + WINDOW_CYCLES, $sformatf("TM high for %0d cycles", tm_cycles));
    check(index / (WORDS * COLUMNS) == half, $sformatf("window %0d with %0d stored", index, half));
    check(window_word == 4'(word) && window_mask == 16'(1) << column,
          $sformatf("window %0d on word %0d mask %h", index, window_word, window_mask));

    count[half][word][column] = int'(dut.count);
    expected = fast_mon ? 2047.0 : predicted_count(word, column, half);
    check(count[half][word][column] >= expected - 1.0 && count[half][word][column] <= expected + 1.0,
          $sformatf("word %0d column %0d half %0d: count %0d, predicted %.2f",
                    word, column, half, count[half][word][column], expected));
    windows[half]++;
  endtask

  // a test from START to BUSY falling, within a count of cycles
  task automatic start_test(logic [10:0] limit);
    LIMIT = limit;
    windows = '{0, 0};
    stored = -1;
    weak_held = WEAK;
    weak_moved = 1'b0;
    @(negedge CLK) START = 1'b1;
    @(negedge CLK) START = 1'b0;
    check(BUSY && !DONE && !ABORTED, "START did not begin a test");
  endtask

  task automatic finish_test();
    longint begun = cycle;

    while (BUSY) begin
      @(negedge CLK);
      if (cycle - begun > longint'(TEST_CYCLES)) $fatal(1, "logic_tb: time-out, test still busy after %0d cycles", TEST_CYCLES);
    end
  endtask

  function automatic logic [15:0] flagged_below(int limit);
    logic [15:0] flagged = '0;
    for (int half = 0; half < 2; half++)
      for (int word = 0; word < WORDS; word++)
        for (int column = 0; column < COLUMNS; column++)
          if (count[half][word][column] < limit) flagged[word] = 1'b1;
    return flagged;
  endfunction

  task automatic check_completed(logic [15:0] flagged, string name);
    check(DONE && !ABORTED && !BUSY, {name, ": not completed"});
    check(windows[0] == WINDOWS / 2 && windows[1] == WINDOWS / 2,
          $sformatf("%s: %0d windows with 0 and %0d with 1", name, windows[0], windows[1]));
    check(WEAK == flagged, $sformatf("%s: WEAK %h, expected %h", name, WEAK, flagged));
    check(WEAK == flagged_below(int'(LIMIT)), $sformatf("%s: WEAK %h against this test's own counts", name, WEAK));
  endtask

  // host inputs that would spoil a test if they leaked through
  task automatic hostile_host();
    HOST_A = 4'd7;
    HOST_WE = 1'b1;
    HOST_D = '1;
    HOST_TM = 1'b1;
    HOST_MCAP = 1'b1;
  endtask

  task automatic check_pass_through(string name);
    check({A, WE, D, TM, MCAP} === {HOST_A, HOST_WE, HOST_D, HOST_TM, HOST_MCAP},
          {name, ": host inputs not passed through"});
  endtask

  initial begin
    int seed;
    int predicted;
    int healthy_low;
    int planted_high;
    int lowest;
    logic [15:0] flagged;

    load_offsets();
    macro.set_shift(ZERO_WORD, ZERO_COLUMN, 0, PLANTED_SHIFT);
    macro.set_shift(ONE_WORD, ONE_COLUMN, 1, PLANTED_SHIFT);

    // reset, then the host drives the macro while idle
    seed = HOST_SEED;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (40) begin
      @(negedge CLK);
      {HOST_A, HOST_WE, HOST_D, HOST_TM, HOST_MCAP} = 23'($random(seed));
      #1 check_pass_through("idle");
      check(!BUSY && !DONE && !ABORTED && WEAK == '0, "idle after reset");
    end

    // LIMIT between the planted and the healthy predictions
    healthy_low = 1 << 30;
    planted_high = 0;
    for (int half = 0; half < 2; half++)
      for (int word = 0; word < WORDS; word++)
        for (int column = 0; column < COLUMNS; column++) begin
          predicted = int'(predicted_count(word, column, half));
          if (planted(word, column, half) > 0.0) planted_high = predicted > planted_high ? predicted : planted_high;
          else healthy_low = predicted < healthy_low ? predicted : healthy_low;
        end
    if (planted_high + 4 >= healthy_low)
      $fatal(1, "logic_tb: planted count %0d is not below healthy %0d", planted_high, healthy_low);

    // START before READY: the test waits, then measures both halves
    hostile_host();
    start_test(11'((planted_high + healthy_low) / 2));
    repeat (20) begin
      @(negedge CLK);
      check(BUSY && !WE && !TM, "sequencer did not wait for READY");
    end
    EN = 1'b1;
    finish_test();
    flagged = '0;
    flagged[ZERO_WORD] = 1'b1;
    flagged[ONE_WORD] = 1'b1;
    check_completed(flagged, "planted cells");
    lowest = 1 << 30;
    for (int word = 0; word < WORDS; word++)
      for (int column = 0; column < COLUMNS; column++)
        for (int half = 0; half < 2; half++)
          lowest = count[half][word][column] < lowest ? count[half][word][column] : lowest;
    check(flagged_below(lowest + 1) != '0, "no word at the lowest count");

    // LIMIT at the lowest count flags nothing, one above flags its word
    start_test(11'(lowest));
    finish_test();
    check_completed('0, "LIMIT at the lowest count");
    flagged = flagged_below(lowest + 1);
    start_test(11'(lowest + 1));
    finish_test();
    check_completed(flagged, "LIMIT above the lowest count");

    // a count that would overflow holds at its top
    fast_mon = 1'b1;
    start_test(11'h7ff);
    while (windows[0] < 2) @(negedge CLK);
    EN = 1'b0;
    repeat (4) @(negedge CLK);
    fast_mon = 1'b0;
    check(!BUSY && ABORTED && WEAK == flagged, "saturation test did not abort cleanly");
    EN = 1'b1;

    // EN falls mid-window with every word flagged so far
    start_test(11'h7ff);
    while (windows[0] < 3) @(negedge CLK);
    repeat (1000) @(negedge CLK);
    EN = 1'b0;
    repeat (4) @(negedge CLK);
    check(!BUSY && ABORTED && !DONE, "EN falling did not abort");
    check(WEAK == flagged, $sformatf("abort changed WEAK to %h from %h", WEAK, flagged));
    check_pass_through("after abort");

    // reset mid-window, with WEAK set
    EN = 1'b1;
    start_test(11'h7ff);
    while (windows[0] < 20) @(negedge CLK);
    repeat (1000) @(negedge CLK);
    #3 RST_N = 1'b0;
    #1;
    check(!$isunknown({A, WE, D, TM, MCAP, BUSY, DONE, ABORTED, WEAK}), "unknown output in reset");
    check(!BUSY && !DONE && !ABORTED && WEAK == '0, "reset did not clear the sequencer");
    check_pass_through("reset");
    repeat (2) @(negedge CLK);
    RST_N = 1'b1;
    repeat (20) begin
      @(negedge CLK);
      check(!BUSY && !DONE && !ABORTED && WEAK == '0, "sequencer moved after reset");
      check_pass_through("after reset");
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
