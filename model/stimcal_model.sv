// Real-number model of the stimcal channel around its own control logic.
`timescale 1ns/1ps
module stimcal_model #(
  parameter real STEP_NS = 10.0       // divides the 500 ns half clock
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       recal,
  input  logic       bypass,
  input  logic [4:0] trim_in,
  input  logic       en,
  input  logic       sign,
  input  logic [5:0] mag,
  input  logic       prog,
  input  logic       csn,
  input  logic       sck,
  input  logic       sdi,
  output logic       ready,
  output logic       err,
  output logic [4:0] trim
);

  localparam real R_ELECTRODE = 10e3;
  localparam real C_ELECTRODE = 100e-9;

  // PARAMETERS
  localparam int TABLE_CODES = 11;
  localparam int PARAMETERS = 2 + 2 * TABLE_CODES + 5 + 1 + 2 + 2 + 3;

  real avdd, vmid;
  real iout_t0 [TABLE_CODES];
  real iout_t31 [TABLE_CODES];
  real leg [5];
  real round_leg;
  real gout_p63, gout_n63;
  real tau_p63, tau_n63;
  real c_int, q_int_window, cmp_offset;

  string parameter_name [PARAMETERS];
  real   parameter_value [PARAMETERS];
  bit    parameter_seen [PARAMETERS];
  bit    loaded = 0;

  // CONTROL
  logic       cmp;                    // unknown until the first strobe, as the latch at power-up
  logic       round_on, s_e, s_r, s_i, s_d, int_reset, cmp_strobe;
  logic [5:0] dac_p, dac_n;

  stimcal_ctrl ctrl (
    .clk, .rst_n, .recal, .bypass, .trim_in, .en, .sign, .mag, .cmp, .prog, .csn, .sck, .sdi,
    .ready, .err, .trim, .round_on, .dac_p, .dac_n,
    .sel_e(s_e), .sel_r(s_r), .sel_i(s_i), .sel_d(s_d), .int_rst(int_reset), .cmp_clk(cmp_strobe)
  );

  // ANALOG STATE
  int  code;                          // positive sources through the NMOS bank
  real i_static, g_out;               // at the present code, trim and rounding leg
  real i_out = 0;                     // out of OUT, positive sourcing
  real v_out, v_int, v_cap;
  real q_electrode = 0;               // charge into the 100 nF since time 0
  real decay_p, decay_n, decay_discharge;
  real mean_p, mean_n;                // step mean of a unit exponential decay
  bit  beyond_rail = 0;               // OUT has left 0 to AVDD, where these equations no longer hold

  // PARAMETER FILE
  // Codes of the two current tables, in the order of their parameter names
  function automatic int table_code(int index);
    case (index)
      0: return -63;
      1: return -32;
      2: return -16;
      3: return -8;
      4: return -1;
      5: return 0;
      6: return 1;
      7: return 8;
      8: return 16;
      9: return 32;
      default: return 63;
    endcase
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // A decimal number as %g writes it, with nothing after it
  function automatic bit is_number(string text);
    int k, digits, exponent_digits;
    k = 0;
    digits = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
    end
    if (digits == 0) return 0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      exponent_digits = 0;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      while (k < text.len() && is_digit(text[k])) begin k++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return k == text.len();
  endfunction

  function automatic string table_suffix(int index);
    if (table_code(index) < 0) return $sformatf("n%0d", -table_code(index));
    if (table_code(index) > 0) return $sformatf("p%0d", table_code(index));
    return "0";
  endfunction

  function automatic int parameter_index(string name);
    for (int k = 0; k < PARAMETERS; k++)
      if (parameter_name[k] == name) return k;
    return -1;
  endfunction

  function automatic real value_of(string name);
    return parameter_value[parameter_index(name)];
  endfunction

  task automatic name_parameters;
    int k;
    k = 0;
    parameter_name[k++] = "avdd";
    parameter_name[k++] = "vmid";
    for (int j = 0; j < TABLE_CODES; j++) parameter_name[k++] = {"iout_t0_", table_suffix(j)};
    for (int j = 0; j < TABLE_CODES; j++) parameter_name[k++] = {"iout_t31_", table_suffix(j)};
    for (int j = 0; j < 5; j++) parameter_name[k++] = $sformatf("leg_%0d", j);
    parameter_name[k++] = "round_leg";
    parameter_name[k++] = "gout_p63";
    parameter_name[k++] = "gout_n63";
    parameter_name[k++] = "tau_p63";
    parameter_name[k++] = "tau_n63";
    parameter_name[k++] = "c_int";
    parameter_name[k++] = "q_int_window";
    parameter_name[k++] = "cmp_offset";
  endtask

  task automatic read_parameters(string path);
    int    file, line_number, words, index;
    string line, name, value, extra;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "stimcal_model: cannot open the parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      name  = "";
      value = "";
      extra = "";
      words = $sscanf(line, "%s %s %s", name, value, extra);
      if (words <= 0 || name[0] == "#") continue;
      if (words != 2)
        $fatal(1, "stimcal_model: %s:%0d is not one 'name value' pair", path, line_number);
      index = parameter_index(name);
      if (index < 0)
        $fatal(1, "stimcal_model: %s:%0d: unknown parameter %s", path, line_number, name);
      if (parameter_seen[index])
        $fatal(1, "stimcal_model: %s:%0d: parameter %s repeated", path, line_number, name);
      if (!is_number(value))
        $fatal(1, "stimcal_model: %s:%0d: parameter %s has no number but '%s'", path, line_number, name, value);
      parameter_value[index] = value.atoreal();
      parameter_seen[index]  = 1;
    end
    $fclose(file);
    for (int k = 0; k < PARAMETERS; k++)
      if (!parameter_seen[k]) $fatal(1, "stimcal_model: parameter %s missing from %s", parameter_name[k], path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "stimcal_model: no +params=FILE");
    name_parameters();
    read_parameters(path);

    avdd = value_of("avdd");
    vmid = value_of("vmid");
    for (int j = 0; j < TABLE_CODES; j++) begin
      iout_t0[j]  = value_of({"iout_t0_", table_suffix(j)});
      iout_t31[j] = value_of({"iout_t31_", table_suffix(j)});
    end
    for (int j = 0; j < 5; j++) leg[j] = value_of($sformatf("leg_%0d", j));
    round_leg    = value_of("round_leg");
    gout_p63     = value_of("gout_p63");
    gout_n63     = value_of("gout_n63");
    tau_p63      = value_of("tau_p63");
    tau_n63      = value_of("tau_n63");
    c_int        = value_of("c_int");
    q_int_window = value_of("q_int_window");
    cmp_offset   = value_of("cmp_offset");

    // values that the equations divide by or take as time constants
    if (tau_p63 <= 0 || tau_n63 <= 0) $fatal(1, "stimcal_model: tau_p63 and tau_n63 must be positive");
    if (c_int <= 0) $fatal(1, "stimcal_model: c_int must be positive");
    if (trim_span() == 0) $fatal(1, "stimcal_model: the trim-31 and trim-0 tables have the same balance");
    if (STEP_NS <= 0 || $rtoi(500.0 / STEP_NS) * STEP_NS != 500.0)
      $fatal(1, "stimcal_model: a step of %g ns does not divide the 500 ns half clock", STEP_NS);

    decay_p         = $exp(-STEP_NS * 1e-9 / tau_p63);
    decay_n         = $exp(-STEP_NS * 1e-9 / tau_n63);
    decay_discharge = $exp(-STEP_NS * 1e-9 / (R_ELECTRODE * C_ELECTRODE));
    mean_p          = (1 - decay_p) * tau_p63 / (STEP_NS * 1e-9);
    mean_n          = (1 - decay_n) * tau_n63 / (STEP_NS * 1e-9);
    v_int = vmid;
    v_cap = vmid;
    v_out = vmid;
    loaded = 1;
  end

  // OUTPUT EQUATIONS
  // Tables by trim: 0 at trim 0, 1 at trim 31
  function automatic real table_entry(bit trimmed, int index);
    return trimmed ? iout_t31[index] : iout_t0[index];
  endfunction

  function automatic real balance(bit trimmed);
    return table_entry(trimmed, TABLE_CODES - 1) + table_entry(trimmed, 0);
  endfunction

  function automatic real trim_span();
    return balance(1) - balance(0);
  endfunction

  // Trim fraction f(t, r)
  function automatic real trim_fraction(int trim_code, bit rounding);
    real sum;
    sum = rounding ? round_leg : 0.0;
    for (int k = 0; k < 5; k++)
      if (trim_code[k]) sum += leg[k];
    return sum / trim_span();
  endfunction

  // Table current at code c, linear between the table's codes
  function automatic real table_current(bit trimmed, int c);
    int j;
    j = 0;
    while (j < TABLE_CODES - 2 && table_code(j + 1) < c) j++;
    return table_entry(trimmed, j) + (table_entry(trimmed, j + 1) - table_entry(trimmed, j))
           * (c - table_code(j)) / (table_code(j + 1) - table_code(j));
  endfunction

  // I0(c, t, r)
  function automatic real static_current(int c, int trim_code, bit rounding);
    real low, high;
    low  = table_current(0, c);
    high = table_current(1, c);
    return low + trim_fraction(trim_code, rounding) * (high - low);
  endfunction

  // g(c)
  function automatic real conductance(int c);
    if (c > 0) return gout_p63 * c / 63.0;
    if (c < 0) return gout_n63 * -c / 63.0;
    return 0.0;
  endfunction

  always @(dac_p, dac_n, trim, round_on, loaded)
    if (loaded) begin
      code     = int'(dac_n) - int'(dac_p);
      i_static = static_current(code, trim, round_on === 1'b1);
      g_out    = conductance(code);
    end

  // TIME STEP
  // Steps fall half a step away from every clock edge and input change, so each one sees settled
  // switches. The step must divide the 500 ns half clock for that to hold.
  task automatic advance;
    real dt, target, i_mean, discharged, tau_now, tau_next, crossing, rest;
    bit  sourcing;
    dt = STEP_NS * 1e-9;

    // OUT node
    if (s_e && s_d)  v_out = vmid;
    else if (s_e)    v_out = v_cap + R_ELECTRODE * i_out;
    else if (s_i)    v_out = v_int;
    else             v_out = vmid;
    if (v_out < 0 || v_out > avdd) beyond_rail = 1;

    // first-order output current, exact over the step
    // The time constant is that of the half carrying the current, and a step in which the current
    // crosses zero switches at the crossing. Chosen by the code's sign instead, a change from -63 to
    // +63 took the sink's decay at the source's rate, which left (tau_n - tau_p) times the full
    // scale on every pulse; the transistor pulse shows its static balance alone.
    target   = i_static - g_out * (v_out - vmid);
    sourcing = i_out > 0 || (i_out == 0 && target > 0);
    tau_now  = sourcing ? tau_p63 : tau_n63;
    if (i_out != 0 && (i_out > 0) != (target > 0) && target != 0
        && tau_now * $ln((target - i_out) / target) < dt) begin
      crossing = tau_now * $ln((target - i_out) / target);
      tau_next = sourcing ? tau_n63 : tau_p63;
      rest     = dt - crossing;
      i_mean   = (target * crossing + i_out * tau_now
                  + target * rest - target * tau_next * (1 - $exp(-rest / tau_next))) / dt;
      i_out    = target * (1 - $exp(-rest / tau_next));
    end else begin
      i_mean   = target + (i_out - target) * (sourcing ? mean_p : mean_n);
      i_out    = target + (i_out - target) * (sourcing ? decay_p : decay_n);
    end

    // electrode
    if (s_d) begin
      discharged   = (v_cap - vmid) * (1 - decay_discharge);
      v_cap       -= discharged;
      q_electrode -= C_ELECTRODE * discharged;
    end else if (s_e) begin
      v_cap       += i_mean * dt / C_ELECTRODE;
      q_electrode += i_mean * dt;
    end

    // integrator
    if (int_reset || (s_i && s_r)) v_int = vmid;
    else if (s_i)                  v_int += i_mean * dt / c_int;
  endtask

  initial begin
    wait (loaded);
    #(STEP_NS / 2);
    forever begin
      advance();
      #(STEP_NS);
    end
  end

  // INTEGRATOR AND COMPARATOR
  always @(negedge s_i)
    if (loaded && !int_reset) v_int += q_int_window / c_int;

  always @(posedge cmp_strobe)
    cmp <= (v_int - vmid > cmp_offset);

endmodule
