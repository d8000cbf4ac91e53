// klatick real-number model

`timescale 1ns / 1ps

module klatick_model (
    input  logic       en,
    input  logic [5:0] trim,
    output logic       osc,
    output logic       reset_b
);

  // Grid of the comparator tables, 0, 27 and 70 C by 1.08, 1.2 and 1.32 V
  localparam int Points = 3;

  function automatic real temperature_at(input int index);
    return index == 0 ? 0.0 : index == 1 ? 27.0 : 70.0;
  endfunction

  function automatic real supply_at(input int index);
    return index == 0 ? 1.08 : index == 1 ? 1.2 : 1.32;
  endfunction

  // Parameters of one corner, read from the file named by +params
  real i_base;
  real i_lsb;
  real c_ramp;
  real t_wake;
  real t_reset;
  real t_high;
  real v_trip_table[0:Points*Points-1];
  real t_d_table[0:Points*Points-1];

  // V_trip at codes 0 and 63 over V_trip at code 32, taken linearly between them
  real scale_low;
  real scale_high;

  // Operating point, from +temp (C) and +vdd (V)
  real temp_c = 27.0;
  real vdd = 1.2;

  // Present figures, read by benches
  real i_dac;
  real v_trip;
  real t_d;
  real period_s;
  real frequency_hz;

  int loaded = 0;
  string parameter_file;

  function automatic int temperature_cell(input real value);
    return value > temperature_at(1) ? 1 : 0;
  endfunction

  function automatic int supply_cell(input real value);
    return value > supply_at(1) ? 1 : 0;
  endfunction

  function automatic real clamp_unit(input real value);
    return value < 0.0 ? 0.0 : value > 1.0 ? 1.0 : value;
  endfunction

  // Interpolate a table bilinearly, holding its edge values outside the grid
  function automatic real table_value(input int is_delay, input real temperature, input real supply);
    int row, column;
    real along_t, along_v, corner[0:3], low, high;
    row = temperature_cell(temperature);
    column = supply_cell(supply);
    along_t = clamp_unit((temperature - temperature_at(row)) /
                         (temperature_at(row + 1) - temperature_at(row)));
    along_v = clamp_unit((supply - supply_at(column)) / (supply_at(column + 1) - supply_at(column)));
    for (int k = 0; k < 4; k++) begin
      int at;
      at = (row + k / 2) * Points + column + k % 2;
      corner[k] = is_delay ? t_d_table[at] : v_trip_table[at];
    end
    low = corner[0] + along_v * (corner[1] - corner[0]);
    high = corner[2] + along_v * (corner[3] - corner[2]);
    return low + along_t * (high - low);
  endfunction

  function automatic int point_index(input real value, input int is_supply);
    int found;
    found = -1;
    for (int index = 0; index < Points; index++)
      if ((is_supply ? supply_at(index) : temperature_at(index)) > value - 1e-6 &&
          (is_supply ? supply_at(index) : temperature_at(index)) < value + 1e-6)
        found = index;
    return found;
  endfunction

  // Read the parameter file, every entry required once
  // Scalars are lines "name value" in SI units (i_base, i_lsb, c_ramp, t_wake, t_reset,
  // t_high), the comparator's tables lines "v_trip C V value" and "t_d C V value", and the
  // trip's scale with the DAC current lines "v_trip_code 0 value" and "v_trip_code 63 value".
  // A word that begins with # starts a comment, which runs to the end of its line.
  // Reader state, kept in the module because Icarus crashes on a task's own string and array
  int file, count, row, column, seen, code;
  string key, comment;
  real temperature, supply, value;
  int filled[0:Points*Points-1];

  task read_parameters;
    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "klatick_model: cannot open the parameter file %s", parameter_file);
    for (int k = 0; k < Points * Points; k++) filled[k] = 0;
    seen = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", key);
      if (count != 1) break;
      if (key.substr(0, 0) == "#") begin
        void'($fgets(comment, file));
      end else if (key == "v_trip_code") begin
        count = $fscanf(file, "%d %f", code, value);
        if (count != 2) $fatal(1, "klatick_model: v_trip_code needs a code and a value");
        if (code == 0 && (seen & 64) == 0) begin
          scale_low = value;
          seen |= 64;
        end else if (code == 63 && (seen & 128) == 0) begin
          scale_high = value;
          seen |= 128;
        end else begin
          $fatal(1, "klatick_model: v_trip_code %0d is not code 0 or 63, or is given twice", code);
        end
      end else if (key == "v_trip" || key == "t_d") begin
        count = $fscanf(file, "%f %f %f", temperature, supply, value);
        if (count != 3) $fatal(1, "klatick_model: %s needs a temperature, a supply and a value", key);
        row = point_index(temperature, 0);
        column = point_index(supply, 1);
        if (row < 0 || column < 0)
          $fatal(1, "klatick_model: %s at %f C and %f V is off the grid", key, temperature, supply);
        if (key == "v_trip") begin
          v_trip_table[row*Points+column] = value;
          filled[row*Points+column] += 1;
        end else begin
          t_d_table[row*Points+column] = value;
          filled[row*Points+column] += 16;
        end
      end else begin
        count = $fscanf(file, "%f", value);
        if (count != 1) $fatal(1, "klatick_model: %s has no value", key);
        if (key == "i_base") begin
          i_base = value;
          seen |= 1;
        end else if (key == "i_lsb") begin
          i_lsb = value;
          seen |= 2;
        end else if (key == "c_ramp") begin
          c_ramp = value;
          seen |= 4;
        end else if (key == "t_wake") begin
          t_wake = value;
          seen |= 8;
        end else if (key == "t_reset") begin
          t_reset = value;
          seen |= 16;
        end else if (key == "t_high") begin
          t_high = value;
          seen |= 32;
        end else begin
          $fatal(1, "klatick_model: unknown parameter %s", key);
        end
      end
    end
    $fclose(file);
    if ((seen & 63) != 63) $fatal(1, "klatick_model: the parameter file %s lacks a scalar entry", parameter_file);
    if (seen != 255) $fatal(1, "klatick_model: the parameter file %s lacks v_trip_code 0 or 63", parameter_file);
    for (int k = 0; k < Points * Points; k++)
      if (filled[k] != 17)
        $fatal(1, "klatick_model: v_trip and t_d at %f C and %f V must each be given once",
               temperature_at(k / Points), supply_at(k % Points));
    if (i_base <= 0.0 || i_lsb <= 0.0 || c_ramp <= 0.0 || t_high <= 0.0 || scale_low <= 0.0 || scale_high <= 0.0)
      $fatal(1, "klatick_model: currents, capacitance, high time and trip scales must be positive");
    if (t_reset < 0.0 || t_wake <= t_reset)
      $fatal(1, "klatick_model: RESET_B must rise before the first OSC edge");
  endtask

  // Trip scale at a code, 1 at code 32
  function automatic real code_scale(input logic [5:0] code);
    return code <= 32 ? scale_low + (1.0 - scale_low) * code / 32.0
                      : 1.0 + (scale_high - 1.0) * (code - 32) / 31.0;
  endfunction

  // Period of the present code, T = C_ramp V_trip / I_dac + t_d
  function automatic real period_of(input logic [5:0] code);
    i_dac = i_base + code * i_lsb;
    v_trip = table_value(0, temp_c, vdd) * code_scale(code);
    t_d = table_value(1, temp_c, vdd);
    period_s = c_ramp * v_trip / i_dac + t_d;
    frequency_hz = 1.0 / period_s;
    return period_s;
  endfunction

  initial begin
    osc = 1'b0;
    reset_b = 1'b0;
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "klatick_model: give +params=FILE");
    void'($value$plusargs("temp=%f", temp_c));
    void'($value$plusargs("vdd=%f", vdd));
    read_parameters;
    void'(period_of(trim));
    loaded = 1;
  end

  // Run while EN is high; a falling EN stops the oscillator after the pulse in progress
  always begin
    wait (loaded == 1 && en === 1'b1);
    fork : running
      begin
        #(t_reset * 1e9);
        reset_b = 1'b1;
        #((t_wake - t_reset) * 1e9);
        forever begin
          osc = 1'b1;
          #(t_high * 1e9);
          osc = 1'b0;
          #((period_of(trim) - t_high) * 1e9);
        end
      end
      begin
        wait (en !== 1'b1);
        wait (osc == 1'b0);
      end
    join_any
    disable running;
    osc = 1'b0;
    reset_b = 1'b0;
  end

endmodule
