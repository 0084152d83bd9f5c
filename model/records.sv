`timescale 1ns/1ps

package colwear_records_pkg;

  import colwear_model_pkg::*;

  localparam real CLOCK_PERIOD = 20e-9;
  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 4096;
  localparam int COUNT_MAX = 2047;
  // a MON rise after the sample at edge i is counted at edge i + 3, through two synchroniser flops and the edge flop
  localparam int COUNT_LATENCY = 3;
  // the divider counts down from 0, so MON rises on sensor edges 1, 17, 33 and so on
  localparam int FIRST_RISE_EDGE = 1;

  function automatic int rise_edge(int rise);
    return DIVIDE * rise + FIRST_RISE_EDGE;
  endfunction

  function automatic int nearest_rise(real boundary, real period);
    real rise = $floor((boundary / period - FIRST_RISE_EDGE) / DIVIDE + 0.5);
    return rise < 0.0 ? 0 : $rtoi(rise);
  endfunction

  // MON rises up to a boundary, when only the nearest one can fall on either side of it
  function automatic int rises_until(real boundary, real period, int nearest, real walk);
    return nearest + (rise_edge(nearest) * period + walk <= boundary ? 1 : 0);
  endfunction

  // Count of one window, times from the edge that registers TM, where the entry pulse starts the column.
  // The sequencer counts the MON rises that its first synchroniser flop samples from edge 6 to edge 4101.
  function automatic int window_count(real period, real jitter, colwear_random random);
    real first = (SETTLE_CYCLES - COUNT_LATENCY) * CLOCK_PERIOD;
    real last = (SETTLE_CYCLES + WINDOW_CYCLES - COUNT_LATENCY) * CLOCK_PERIOD;
    int  first_rise = nearest_rise(first, period);
    int  last_rise = nearest_rise(last, period);
    real first_walk;
    real last_walk;
    int  count;

    // The jitter of n periods adds up to one draw of sigma jitter * sqrt(n). It is drawn at the rise
    // nearest each boundary alone, so it must stay far below the half spacing of MON rises.
    if (6.0 * jitter * $sqrt(rise_edge(last_rise)) > 0.5 * DIVIDE * period)
      $fatal(1, "colwear_records: jitter of %g s is too large for a period of %g s", jitter, period);
    first_walk = jitter * $sqrt(rise_edge(first_rise)) * random.normal();
    last_walk = first_walk + jitter * $sqrt(rise_edge(last_rise) - rise_edge(first_rise)) * random.normal();

    count = rises_until(last, period, last_rise, last_walk) - rises_until(first, period, first_rise, first_walk);
    return count > COUNT_MAX ? COUNT_MAX : count;
  endfunction

endpackage


module colwear_records;

  import colwear_model_pkg::*;
  import colwear_records_pkg::*;

  colwear_params params = new();
  colwear_random random;

  real shift [WORDS][COLUMNS][2];
  real offset [COLUMNS];

  function automatic real number_plusarg(string name);
    string text;

    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "colwear_records: +%s is required", name);
    if (!is_number(text)) $fatal(1, "colwear_records: garbled +%s=%s", name, text);
    return text.atoreal();
  endfunction

  initial begin
    string file;
    string output_file;
    int    records;
    real   cell_sigma_v;
    real   column_sigma;
    real   weak_shift_v;
    real   arrays_value;
    real   seed_value;
    int    arrays;
    real   nominal_period;
    real   weak_period;

    cell_sigma_v = number_plusarg("cell_sigma_v");
    column_sigma = number_plusarg("column_sigma_pct") / 100.0;
    weak_shift_v = number_plusarg("weak_shift_v");
    arrays_value = number_plusarg("arrays");
    seed_value = number_plusarg("seed");
    if (!$value$plusargs("colwear_params=%s", file)) $fatal(1, "colwear_records: +colwear_params is required");
    if (!$value$plusargs("records=%s", output_file)) $fatal(1, "colwear_records: +records is required");
    params.load(file);
    if (arrays_value < 1.0 || arrays_value != $rtoi(arrays_value))
      $fatal(1, "colwear_records: +arrays must be a positive integer");
    if (seed_value < 1.0 || seed_value != $rtoi(seed_value))
      $fatal(1, "colwear_records: +seed must be a positive integer");
    arrays = $rtoi(arrays_value);
    random = new(longint'($rtoi(seed_value)));

    records = $fopen(output_file, "w");
    if (records == 0) $fatal(1, "colwear_records: cannot write %s", output_file);

    // a cell as drawn and one with the weak shift alone, without jitter
    nominal_period = period(params, 0.0, 1'b1, 0.0);
    weak_period = period(params, weak_shift_v, 1'b1, 0.0);
    $fdisplay(records, "nominal period_ns %.6f count %0d", nominal_period * 1e9,
              window_count(nominal_period, 0.0, random));
    $fdisplay(records, "weak period_ns %.6f count %0d", weak_period * 1e9, window_count(weak_period, 0.0, random));

    for (int array = 0; array < arrays; array++) begin
      int       chosen;
      int       weak_word;
      int       weak_column;
      int       weak_half;
      int       weak_count;
      int       lowest [WORDS];
      longint   sum;
      longint   squares;
      string    line;

      // mismatch of this array and its one weak cell half
      foreach (shift[word, column, half]) shift[word][column][half] = cell_sigma_v * random.normal();
      foreach (offset[column]) offset[column] = column_sigma * random.normal();
      chosen = int'(random.next() >> 55);
      weak_word = chosen / (2 * COLUMNS);
      weak_column = (chosen / 2) % COLUMNS;
      weak_half = chosen % 2;
      shift[weak_word][weak_column][weak_half] += weak_shift_v;
      foreach (lowest[word]) lowest[word] = COUNT_MAX + 1;
      sum = 0;
      squares = 0;

      // in the sequencer's order, 0 written everywhere and then 1
      for (int half = 0; half < 2; half++)
        for (int word = 0; word < WORDS; word++)
          for (int column = 0; column < COLUMNS; column++) begin
            real window_period;
            int  count;

            window_period = period(params, shift[word][column][half], 1'b1, offset[column]);
            count = window_count(window_period, params.jitter, random);

            if (word == weak_word && column == weak_column && half == weak_half) begin
              weak_count = count;
            end else begin
              if (count < lowest[word]) lowest[word] = count;
              sum += longint'(count);
              squares += count * count;
            end
          end

      line = $sformatf("array %0d weak %0d %0d %0d %0d lowest", array, weak_word, weak_column, weak_half, weak_count);
      foreach (lowest[word]) line = $sformatf("%s %0d", line, lowest[word]);
      $fdisplay(records, "%s sum %0d squares %0d", line, sum, squares);
    end

    $fdisplay(records, "done %0d", arrays);
    $fclose(records);
    $finish(0);
  end

endmodule
