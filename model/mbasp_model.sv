`timescale 1ns/1fs

module mbasp_model (
    input  logic       en,
    input  logic [7:0] d,
    input  logic [4:0] trim,
    output logic       pwm,
    output logic       sync
);

  localparam int GRID = 12;
  localparam int CURVES = 21;
  localparam int SEG3_CELL = 0;
  localparam int TAP0 = 16;
  localparam int SEG2_CELL = 17;

  real vctrl;
  real period_ns;
  real pw_ns;

  real vctrl_grid[0:GRID-1];
  int grid_points;
  real curve[0:CURVES-1][0:GRID-1];

  real launch_ns;
  real seg3_tap_offset_ns[1:15];
  real mux3_first_ns[0:15];
  real mux3_second_ns[0:3];
  real seg2_tap_offset_ns[1:3];
  real seg2_mux_ns[0:3];
  real seg1_cell_ns[0:15];
  real seg0_cell_ns[0:2];
  real seg0_tap_offset_ns[1:3];
  real seg0_mux_ns[0:3];
  real row_fixed_ns, row_scaled_ns;
  int trim_measured;
  real replica_ns, phi_rise_ns, reset_ns, enable_ns;
  real set_ns, clear_ns;
  real pump_fc_per_ps, pump_offset_ps, filter_ff;
  real vctrl_preset_v;
  real vdd_v;
  bit held;
  real vctrl_held_v;

  real seg3_factor[0:15];
  real seg2_factor[0:3];
  real seg1_factor[0:15];
  real seg0_factor[0:2];

  string keys[$];
  real values[$];
  int first_value[$];
  int value_count[$];

  logic [7:0] code;

  task automatic read_params(input string file);
    int fd;
    string line, word;
    int i, start;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "mbasp_model: cannot open params file %s", file);
    while ($fgets(line, fd) > 0) begin
      int n, stop;
      n = 0;
      i = 0;
      stop = line.len();
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#" && stop == line.len()) stop = k;
      while (i < stop) begin
        if (is_space(line[i])) i++;
        else begin
          start = i;
          while (i < stop && !is_space(line[i])) i++;
          word = line.substr(start, i - 1);
          if (n == 0) begin
            keys.push_back(word);
            first_value.push_back(values.size());
            value_count.push_back(0);
          end else begin
            real x;
            if ($sscanf(word, "%g", x) != 1 || !is_number(word))
              $fatal(1, "mbasp_model: %s: value '%s' of %s is not a number", file, word, keys[keys.size()-1]);
            values.push_back(x);
            value_count[value_count.size()-1] = value_count[value_count.size()-1] + 1;
          end
          n++;
        end
      end
      if (n == 1) $fatal(1, "mbasp_model: %s: %s has no value", file, keys[keys.size()-1]);
    end
    $fclose(fd);
  endtask

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic bit is_number(input string word);
    for (int i = 0; i < word.len(); i++)
      if (!(word[i] >= "0" && word[i] <= "9" || word[i] == "." || word[i] == "-"
            || word[i] == "+" || word[i] == "e" || word[i] == "E")) return 0;
    return 1;
  endfunction

  function automatic int find(input string name, input int count);
    for (int k = 0; k < keys.size(); k++)
      if (keys[k] == name) begin
        if (value_count[k] != count)
          $fatal(1, "mbasp_model: %s has %0d values, %0d expected", name, value_count[k], count);
        return first_value[k];
      end
    $fatal(1, "mbasp_model: no %s in the params file", name);
    return 0;
  endfunction

  function automatic real param(input string name);
    return values[find(name, 1)];
  endfunction

  function automatic real param_at(input string name, input int count, input int index);
    return values[find(name, count) + index];
  endfunction

  task automatic read_curve(input string name, input int index);
    for (int g = 0; g < grid_points; g++) begin
      curve[index][g] = param_at(name, grid_points, g);
      if (curve[index][g] <= 0) $fatal(1, "mbasp_model: %s holds a delay that is not positive", name);
    end
  endtask

  task automatic read_cells(input string file);
    int fd, index, got;
    string line, segment;
    real factor;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "mbasp_model: cannot open cells file %s", file);
    while ($fgets(line, fd) > 0) begin
      if (line.len() == 0 || line[0] == "#" || is_space(line[0])) continue;
      got = $sscanf(line, "%s %d %g", segment, index, factor);
      if (got != 3 || factor <= 0) $fatal(1, "mbasp_model: %s: cannot read '%s'", file, line);
      // icarus cannot case on a string
      if (segment == "seg3" && index < 16) seg3_factor[index] = factor;
      else if (segment == "seg2" && index < 4) seg2_factor[index] = factor;
      else if (segment == "seg1" && index < 16) seg1_factor[index] = factor;
      else if (segment == "seg0" && index < 3) seg0_factor[index] = factor;
      // the last cell of segment 0 only loads the third
      else if (!(segment == "seg0" && index == 3))
        $fatal(1, "mbasp_model: %s: no cell %s %0d", file, segment, index);
    end
    $fclose(fd);
  endtask

  // delay on the vctrl grid, linear in its logarithm between points and beyond the ends
  function automatic real on_grid(input int index, input real v);
    int g;
    real slope;
    g = 0;
    while (g < grid_points - 2 && v > vctrl_grid[g + 1]) g++;
    slope = ($ln(curve[index][g + 1]) - $ln(curve[index][g])) / (vctrl_grid[g + 1] - vctrl_grid[g]);
    return $exp($ln(curve[index][g]) + slope * (v - vctrl_grid[g]));
  endfunction

  function automatic real seg3_cell(input int i, input real v);
    return on_grid(SEG3_CELL + i, v) * seg3_factor[i];
  endfunction

  function automatic real seg2_cell(input int i, input real v);
    return on_grid(SEG2_CELL + i, v) * seg2_factor[i];
  endfunction

  function automatic real row_ns(input int t);
    return row_fixed_ns + row_scaled_ns * 52.0 / (36.0 + t);
  endfunction

  function automatic real fine_scale(input int t);
    return row_ns(t) / row_ns(trim_measured);
  endfunction

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "mbasp_model: no +params=FILE");
    read_params(file);

    grid_points = int'(param("grid_points"));
    if (grid_points < 2 || grid_points > GRID) $fatal(1, "mbasp_model: grid_points must be 2 to %0d", GRID);
    for (int g = 0; g < grid_points; g++) begin
      vctrl_grid[g] = param_at("vctrl_grid_v", grid_points, g);
      if (g > 0 && vctrl_grid[g] <= vctrl_grid[g - 1]) $fatal(1, "mbasp_model: vctrl_grid_v must rise");
    end
    for (int i = 0; i < 16; i++) read_curve($sformatf("seg3_cell_ns_%0d", i), SEG3_CELL + i);
    read_curve("tap0_ns", TAP0);
    for (int i = 0; i < 4; i++) read_curve($sformatf("seg2_cell_ns_%0d", i), SEG2_CELL + i);

    launch_ns = param("launch_ns");
    for (int k = 1; k < 16; k++) seg3_tap_offset_ns[k] = param_at("seg3_tap_offset_ns", 15, k - 1);
    for (int k = 0; k < 16; k++) mux3_first_ns[k] = param_at("mux3_first_ns", 16, k);
    for (int k = 0; k < 4; k++) mux3_second_ns[k] = param_at("mux3_second_ns", 4, k);
    for (int k = 1; k < 4; k++) seg2_tap_offset_ns[k] = param_at("seg2_tap_offset_ns", 3, k - 1);
    for (int k = 0; k < 4; k++) seg2_mux_ns[k] = param_at("seg2_mux_ns", 4, k);
    for (int k = 0; k < 16; k++) seg1_cell_ns[k] = param_at("seg1_cell_ns", 16, k);
    for (int k = 0; k < 3; k++) seg0_cell_ns[k] = param_at("seg0_cell_ns", 3, k);
    for (int k = 1; k < 4; k++) seg0_tap_offset_ns[k] = param_at("seg0_tap_offset_ns", 3, k - 1);
    for (int k = 0; k < 4; k++) seg0_mux_ns[k] = param_at("seg0_mux_ns", 4, k);
    trim_measured = int'(param("trim_measured"));
    row_fixed_ns = param("row_fixed_ns");
    row_scaled_ns = param("row_scaled_ns");
    replica_ns = param("replica_ns");
    phi_rise_ns = param("phi_rise_ns");
    reset_ns = param("reset_ns");
    enable_ns = param("enable_ns");
    set_ns = param("set_ns");
    clear_ns = param("clear_ns");
    pump_fc_per_ps = param("pump_fc_per_ps");
    pump_offset_ps = param("pump_offset_ps");
    filter_ff = param("filter_ff");
    vctrl_preset_v = param("vctrl_preset_v");
    vdd_v = param("vdd_v");
    // +hold=V opens the loop at V, for a comparison with transistors at a held vctrl
    held = $value$plusargs("hold=%f", vctrl_held_v);
    if (filter_ff <= 0 || row_ns(0) <= 0 || row_ns(31) <= 0) $fatal(1, "mbasp_model: filter or row out of range");

    for (int i = 0; i < 16; i++) begin
      seg3_factor[i] = 1.0;
      seg1_factor[i] = 1.0;
    end
    for (int i = 0; i < 4; i++) seg2_factor[i] = 1.0;
    for (int i = 0; i < 3; i++) seg0_factor[i] = 1.0;
    if ($value$plusargs("cells=%s", file)) read_cells(file);
  end

  // a wait that en low cuts short
  task automatic wait_until(input real t);
    if (t > $realtime && en === 1'b1) begin
      fork
        #(t - $realtime);
        @(negedge en);
      join_any
      disable fork;
    end
  endtask

  real launch, next_launch;
  real t_start, t_m3, t_cal, t_row, t_m2, t_m0, t_end, t_last;
  real t_set, t_clear, t_phi_rise;
  real seg3_out[0:16];
  real seg3_tap[0:15];
  real seg2_out[0:4];
  real seg2_tap[0:3];
  real seg0_out[0:3];
  real seg0_tap[0:3];

  // every edge of one period from its launch, at the present vctrl
  task automatic edges_of_period();
    int first, second, fine2, fine0;
    real scale;
    second = code[7:6];
    first = code[5:4];
    fine2 = code[3:2];
    fine0 = code[1:0];
    scale = fine_scale(trim);

    // segment 3 and its mux tree
    t_start = launch + launch_ns;
    seg3_out[0] = t_start;
    for (int i = 0; i < 16; i++) seg3_out[i + 1] = seg3_out[i] + seg3_cell(i, vctrl);
    seg3_tap[0] = launch + on_grid(TAP0, vctrl);
    for (int k = 1; k < 16; k++) seg3_tap[k] = seg3_out[k] + seg3_tap_offset_ns[k];
    t_end = seg3_out[16];
    t_m3 = seg3_tap[4 * second + first] + mux3_first_ns[4 * second + first] + mux3_second_ns[second];

    // segment 2, its mux, and the reference row
    seg2_out[0] = t_m3;
    for (int i = 0; i < 4; i++) seg2_out[i + 1] = seg2_out[i] + seg2_cell(i, vctrl);
    seg2_tap[0] = t_m3;
    for (int k = 1; k < 4; k++) seg2_tap[k] = seg2_out[k] + seg2_tap_offset_ns[k];
    t_cal = seg2_out[4];
    t_m2 = seg2_tap[fine2] + seg2_mux_ns[fine2];
    t_row = t_m3;
    for (int i = 0; i < 16; i++) t_row += seg1_cell_ns[i] * seg1_factor[i] * scale;

    // segment 0 and its mux
    seg0_out[0] = t_m2;
    for (int i = 0; i < 3; i++) seg0_out[i + 1] = seg0_out[i] + seg0_cell_ns[i] * seg0_factor[i] * scale;
    seg0_tap[0] = t_m2;
    for (int k = 1; k < 4; k++) seg0_tap[k] = seg0_out[k] + seg0_tap_offset_ns[k];
    t_m0 = seg0_tap[fine0] + seg0_mux_ns[fine0];

    // output and reset
    t_set = launch + set_ns;
    t_clear = t_m0 + clear_ns;
    t_last = t_end + replica_ns;
    if (t_row > t_last) t_last = t_row;
    if (t_cal > t_last) t_last = t_cal;
    if (t_m0 > t_last) t_last = t_m0;
    t_phi_rise = t_last + phi_rise_ns;
    next_launch = t_last + reset_ns;
  endtask

  // pump charge over the filter, from the skew of cal behind row, within the rails
  function automatic real vctrl_next(input real cal_behind_row_ns);
    real v;
    if (held) return vctrl_held_v;
    v = vctrl + pump_fc_per_ps * (cal_behind_row_ns * 1000.0 - pump_offset_ps) / filter_ff;
    if (v < 0) return 0;
    if (v > vdd_v) return vdd_v;
    return v;
  endfunction

  initial begin
    pwm = 0;
    sync = 0;
    code = 0;
    period_ns = 0;
    pw_ns = 0;
    #0;
    vctrl = held ? vctrl_held_v : vctrl_preset_v;
    forever begin
      wait (en === 1'b1);
      launch = $realtime + enable_ns;
      wait_until(launch);
      while (en === 1'b1) begin
        edges_of_period();
        wait_until(t_set);
        if (en !== 1'b1) break;
        pwm = 1;
        wait_until(t_clear < t_phi_rise ? t_clear : t_phi_rise);
        if (en !== 1'b1) break;
        if (t_clear < t_phi_rise) begin
          pwm = 0;
          wait_until(t_phi_rise);
          if (en !== 1'b1) break;
        end
        sync = ~sync;
        code = d;
        vctrl = vctrl_next(t_cal - t_row);
        wait_until(t_clear);
        if (en !== 1'b1) break;
        pwm = 0;
        wait_until(next_launch);
        if (en !== 1'b1) break;
        period_ns = next_launch - launch;
        pw_ns = t_clear - t_set;
        launch = next_launch;
      end
    end
  end

  // en low clears the code register, pwm and sync, and presets the filter
  always @(negedge en) begin
    pwm = 0;
    sync = 0;
    code = 0;
    vctrl = held ? vctrl_held_v : vctrl_preset_v;
  end

endmodule
