`timescale 1ns/1ps

// Delays come from the parameter file at run time, so Verilator cannot rule out a zero delay.
// verilator lint_off ZERODLY

package colwear_model_pkg;

  localparam int WORDS = 16;
  localparam int COLUMNS = 16;
  localparam int DIVIDE = 16;

  typedef class colwear_params;

  // period equations, in SI units
  function automatic real read_current(colwear_params p, real v, real dvt);
    return p.beta * $pow(p.v_ov - dvt, p.alpha) * (1.0 + p.lambda * (v - p.v_low));
  endfunction

  function automatic real capacitance(colwear_params p, bit mcap);
    return p.c_bitline + (mcap ? p.c_mon : 0.0);
  endfunction

  function automatic real t_dis(colwear_params p, real dvt, bit mcap);
    if (dvt >= p.v_ov) $fatal(1, "colwear_model: a shift of %g V leaves no overdrive", dvt);
    return capacitance(p, mcap) * $ln(1.0 + p.lambda * (p.v_top - p.v_low))
           / (p.lambda * p.beta * $pow(p.v_ov - dvt, p.alpha));
  endfunction

  function automatic real period(colwear_params p, real dvt, bit mcap, real offset);
    return (p.t_fixed + t_dis(p, dvt, mcap)) * (1.0 + offset);
  endfunction

  // strict decimal number, so that "1.2x" or "1e" is refused
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;

    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  class colwear_params;
    real vdd = 1.8;
    // typical column period, 12.87 ns at dvt 0 with MCAP on
    real beta = 4.79504e-5;
    real v_ov = 1.0;
    real alpha = 1.3;
    real lambda = 0.3;
    real v_low = 1.146;
    real v_top = 1.744;
    real c_mon = 0.92e-12;
    real c_bitline = 0.10e-12;
    real t_fixed = 1.17e-9;
    real jitter = 1e-12;
    real t_ready = 21e-9;
    real t_access = 2.13e-9;

    // 'name value' a line; '#' starts a comment line
    function void load(string file);
      string       names[13] = '{"vdd", "beta", "v_ov", "alpha", "lambda", "v_low", "v_top", "c_mon",
                                 "c_bitline", "t_fixed", "jitter", "t_ready", "t_access"};
      logic [12:0] seen = '0;
      int          handle;
      int          line_number = 0;
      int          index;
      string       line;
      string       name;
      string       text;
      string       rest;
      real         value;

      handle = $fopen(file, "r");
      if (handle == 0) $fatal(1, "colwear_model: cannot open parameter file %s", file);
      while ($fgets(line, handle) != 0) begin
        line_number++;
        if ($sscanf(line, "%s", name) != 1 || name[0] == "#") continue;
        // the count is left unread, as Verilator returns -1 where the line ends before the third word
        text = "";
        rest = "";
        void'($sscanf(line, "%s %s %s", name, text, rest));
        if (text == "" || rest != "" || !is_number(text))
          $fatal(1, "colwear_model: %s:%0d: expected 'name value', got: %s", file, line_number, line);
        value = text.atoreal();
        index = -1;
        foreach (names[position]) if (names[position] == name) index = position;
        if (index < 0) $fatal(1, "colwear_model: %s:%0d: unknown name %s", file, line_number, name);
        if (seen[index]) $fatal(1, "colwear_model: %s:%0d: %s given twice", file, line_number, name);
        seen[index] = 1'b1;
        case (index)
          0:  vdd = value;
          1:  beta = value;
          2:  v_ov = value;
          3:  alpha = value;
          4:  lambda = value;
          5:  v_low = value;
          6:  v_top = value;
          7:  c_mon = value;
          8:  c_bitline = value;
          9:  t_fixed = value;
          10: jitter = value;
          11: t_ready = value;
          default: t_access = value;
        endcase
      end
      $fclose(handle);

      foreach (names[position])
        if (!seen[position]) $fatal(1, "colwear_model: %s has no %s", file, names[position]);
      check(file);
    endfunction

    function void check(string source);
      if (beta <= 0.0 || v_ov <= 0.0 || alpha <= 0.0 || lambda <= 0.0)
        $fatal(1, "colwear_model: %s: beta, v_ov, alpha and lambda must be positive", source);
      if (v_top <= v_low) $fatal(1, "colwear_model: %s: v_top must be above v_low", source);
      if (c_bitline <= 0.0 || c_mon < 0.0 || t_fixed < 0.0)
        $fatal(1, "colwear_model: %s: negative capacitance or delay", source);
      if (jitter < 0.0 || t_ready < 0.0 || t_access < 0.0)
        $fatal(1, "colwear_model: %s: negative jitter or delay", source);
    endfunction
  endclass

  // splitmix64 with Box-Muller, the same draws in Icarus and Verilator
  class colwear_random;
    longint unsigned state;

    function new(longint unsigned seed);
      state = seed;
    endfunction

    function longint unsigned next();
      longint unsigned mixed;

      state += 64'h9E3779B97F4A7C15;
      mixed = state;
      mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
      mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
      return mixed ^ (mixed >> 31);
    endfunction

    // in (0, 1]
    function real uniform();
      return (real'(next() >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function real normal();
      real radius;

      radius = $sqrt(-2.0 * $ln(uniform()));
      return radius * $cos(6.283185307179586 * uniform());
    endfunction
  endclass

endpackage


module colwear_model (
  input  logic        EN, CLK,
  input  logic [3:0]  A,
  input  logic        WE,
  input  logic [15:0] D,
  input  logic        TM, MCAP,
  output logic        READY,
  output logic [15:0] Q,
  output logic [15:0] MON
);

  import colwear_model_pkg::*;

  colwear_params params = new();
  colwear_random random;

  logic [15:0] mem [WORDS];
  real shift [WORDS][COLUMNS][2];
  real offset [COLUMNS];

  logic [3:0]  a_q;
  logic [15:0] d_q;
  logic        tm_q = 1'b0;
  logic        mcap_q = 1'b0;
  logic        access_enable = 1'b0;
  int          power_cycle = 0;

  logic [15:0] column_enable;
  logic [15:0] divided;

  task automatic load_params(string file);
    params.load(file);
  endtask

  task automatic set_shift(input int word, input int column, input int half, input real dvt);
    shift[word][column][half] = dvt;
  endtask

  task automatic set_offset(input int column, input real fraction);
    offset[column] = fraction;
  endtask

  initial begin
    string file;
    string seed;

    foreach (shift[word, column, half]) shift[word][column][half] = 0.0;
    foreach (offset[column]) offset[column] = 0.0;
    if ($value$plusargs("colwear_params=%s", file)) params.load(file);
    if (!$value$plusargs("colwear_seed=%s", seed)) seed = "1";
    if (!is_number(seed) || seed.atoreal() < 0 || seed.atoreal() != seed.atoi())
      $fatal(1, "colwear_model: +colwear_seed=%s is not a whole number", seed);
    random = new(longint'(seed.atoi()));
  end

  // power and wake-up
  task automatic wake_up(int cycle);
    #(params.t_ready * 1e9);
    if (cycle == power_cycle && EN === 1'b1) READY = 1'b1;
  endtask

  initial begin
    READY = 1'b0;
    Q = '0;
  end

  always @(EN) begin
    power_cycle++;
    READY = 1'b0;
    if (EN === 1'b1) begin
      Q = 'x;
      fork
        wake_up(power_cycle);
      join_none
    end else begin
      Q = '0;
    end
  end

  // registers, WE only in the access below
  always @(posedge CLK or negedge READY)
    if (!READY) begin
      tm_q <= 1'b0;
      mcap_q <= 1'b0;
      access_enable <= 1'b0;
    end else begin
      tm_q <= TM;
      mcap_q <= MCAP;
      access_enable <= READY;
    end

  // The D register loads only when WE or TM is up at the edge, so in test mode it is the mask.
  always @(posedge CLK) begin
    if (!tm_q) a_q <= A;
    if (WE === 1'b1 || TM === 1'b1) d_q <= D;
  end

  // read and write, never in test mode or in the cycle after it
  task automatic read_out(logic [15:0] data, int cycle);
    #(params.t_access * 1e9);
    if (cycle == power_cycle) Q = data;
  endtask

  logic [15:0] read_data;

  always @(posedge CLK)
    if (READY === 1'b1 && TM === 1'b0 && tm_q === 1'b0) begin
      if (WE === 1'b1) begin
        mem[A] <= D;
      end else if (WE === 1'b0) begin
        read_data = mem[A];
        fork
          read_out(read_data, power_cycle);
        join_none
      end
    end

  // test mode
  assign column_enable = {16{tm_q & access_enable}} & d_q;
  assign MON = divided & column_enable;

  function automatic real sensor_period_ns(int column);
    logic stored;

    stored = mem[a_q][column];
    return period(params, shift[a_q][column][stored], mcap_q, offset[column]) * 1e9
           + params.jitter * 1e9 * random.normal();
  endfunction

  // Only MON edges are scheduled, eight sensor periods apart, and an idle column waits on its enable alone.
  for (genvar c = 0; c < COLUMNS; c++) begin : column
    logic [3:0] divider;
    real        edge_ns;

    initial divided[c] = 1'b0;

    always begin
      wait (column_enable[c] === 1'b1);

      // entry pulse
      divider = 4'd0;
      edge_ns = $realtime;
      while (column_enable[c] === 1'b1) begin
        if (mem[a_q][c] !== 1'b0 && mem[a_q][c] !== 1'b1) begin
          divided[c] = 1'bx;
          wait (column_enable[c] !== 1'b1);
        end else begin
          edge_ns += sensor_period_ns(c);
          divider -= 4'd1;
          if (divider[3] != divided[c]) begin
            fork
              #(edge_ns - $realtime);
              wait (column_enable[c] !== 1'b1);
            join_any
            disable fork;
            if (column_enable[c] === 1'b1) divided[c] = divider[3];
          end
        end
      end
      divided[c] = 1'b0;
    end
  end

endmodule
