`timescale 1ps/1fs

package model_fit;

  localparam int GRID_MAX = 256;
  localparam int CORNER = 0;
  localparam int TEMP_C = 1;
  localparam int VDD_V = 2;
  localparam int REFERENCE_HZ = 3;
  localparam int PFD_DELAY_S = 4;
  localparam int RESET_DELAY_S = 5;
  localparam int DIVIDER_DELAY_S = 6;
  localparam int R1_OHM = 7;
  localparam int C1_F = 8;
  localparam int C2_F = 9;
  localparam int R3_OHM = 10;
  localparam int C3_F = 11;
  localparam int PRECHARGE_V = 12;
  localparam int PRECHARGE_OHM = 13;
  localparam int BIAS_START_S = 14;
  localparam int WINDOW_LOW_V = 15;
  localparam int WINDOW_HIGH_V = 16;
  localparam int SCALARS = 17;

  bit loaded = 0;
  string loaded_path = "";
  real scalar_value [0:SCALARS-1];
  bit scalar_seen [0:SCALARS-1];

  int vco_points [0:15];
  bit vco_declared [0:15];
  bit vco_present [0:15];
  bit vco_declaring;
  int vco_length;
  bit vco_uniform;
  real vco_grid [0:GRID_MAX-1];
  real vco_table [0:15][0:GRID_MAX-1];
  int pump_points [0:15];
  int pump_length;
  real pump_grid [0:GRID_MAX-1];
  real up_table [0:15][0:GRID_MAX-1];
  real down_table [0:15][0:GRID_MAX-1];

  function automatic string key_name(input int index);
    case (index)
      0: return "corner";
      1: return "temp_c";
      2: return "vdd_v";
      3: return "reference_hz";
      4: return "pfd_delay_s";
      5: return "reset_delay_s";
      6: return "divider_delay_s";
      7: return "r1_ohm";
      8: return "c1_f";
      9: return "c2_f";
      10: return "r3_ohm";
      11: return "c3_f";
      12: return "precharge_v";
      13: return "precharge_ohm";
      14: return "bias_start_s";
      15: return "window_low_v";
      default: return "window_high_v";
    endcase
  endfunction

  function automatic int key_index(input string key);
    for (int index = 0; index < SCALARS; index++)
      if (key == key_name(index)) return index;
    return -1;
  endfunction

  task automatic parse_number(input string path, input int line_number, input string field, output real value);
    string rest;
    int count;
    rest = "";
    count = $sscanf(field, "%f", value);
    void'($sscanf(field, "%f%s", value, rest));
    if (count != 1 || rest.len() != 0)
      $fatal(1, "fit %s line %0d: field '%s' is not a number", path, line_number, field);
  endtask

  task automatic parse_code(input string path, input int line_number, input string field, output int code);
    real value;
    parse_number(path, line_number, field, value);
    code = $rtoi(value);
    if (value != code || code < 0 || code > 15)
      $fatal(1, "fit %s line %0d: '%s' is not a code from 0 to 15", path, line_number, field);
  endtask

  // tables on one common ascending grid, every row complete. Where vco_band lines declare the
  // measured bands, the vco table holds exactly those rows.
  function automatic void check_table(input string path, input bit pump);
    int points;
    string name;
    name = pump ? "pump" : "vco";
    points = pump ? pump_length : vco_length;
    for (int row = 0; row < 16; row++)
      if (!pump && vco_declaring && !vco_declared[row]) begin
        if (vco_points[row] != 0) $fatal(1, "fit %s: vco row of band %0d, which no vco_band line declares", path, row);
      end else if ((pump ? pump_points[row] : vco_points[row]) != points)
        $fatal(1, "fit %s: %s table row %0d is not as long as the longest", path, name, row);
    if (points < 2) $fatal(1, "fit %s: %s table needs at least two points a row", path, name);
    for (int k = 1; k < points; k++)
      if ((pump ? pump_grid[k] - pump_grid[k - 1] : vco_grid[k] - vco_grid[k - 1]) <= 0.0)
        $fatal(1, "fit %s: %s grid does not ascend", path, name);
  endfunction

  task automatic load(input string path);
    int fd, fields, row, line_number, index;
    string line, key, first, second, third, fourth, extra;
    real value1, value2, value3, value4;

    if (loaded) begin
      if (path != loaded_path) $fatal(1, "fit %s: %s is already loaded", path, loaded_path);
      return;
    end
    for (int k = 0; k < SCALARS; k++) scalar_seen[k] = 0;
    for (int k = 0; k < 16; k++) begin
      vco_points[k] = 0;
      vco_declared[k] = 0;
      vco_present[k] = 0;
      pump_points[k] = 0;
    end
    vco_declaring = 0;
    vco_length = 0;
    pump_length = 0;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fit %s: cannot open", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;

      // count the fields from the strings filled, because some simulators return -1 on a short line
      key = "";
      first = "";
      second = "";
      third = "";
      fourth = "";
      extra = "";
      void'($sscanf(line, "%s %s %s %s %s %s", key, first, second, third, fourth, extra));
      fields = key.len() == 0 ? 0 : first.len() == 0 ? 1 : second.len() == 0 ? 2 : third.len() == 0 ? 3
               : fourth.len() == 0 ? 4 : extra.len() == 0 ? 5 : 6;

      // a field starting with # ends the line
      if (fields > 5 && extra.substr(0, 0) == "#") fields = 5;
      if (fields > 4 && fourth.substr(0, 0) == "#") fields = 4;
      if (fields > 3 && third.substr(0, 0) == "#") fields = 3;
      if (fields > 2 && second.substr(0, 0) == "#") fields = 2;
      if (fields > 1 && first.substr(0, 0) == "#") fields = 1;
      if (fields <= 0 || key.substr(0, 0) == "#") continue;
      if (fields > 1 && key != "corner") parse_number(path, line_number, first, value1);
      if (fields > 2) parse_number(path, line_number, second, value2);
      if (fields > 3) parse_number(path, line_number, third, value3);
      if (fields > 4) parse_number(path, line_number, fourth, value4);

      if (key == "vco") begin
        if (fields != 4) $fatal(1, "fit %s line %0d: vco needs band, vtune and frequency", path, line_number);
        parse_code(path, line_number, first, row);
        if (vco_points[row] >= GRID_MAX) $fatal(1, "fit %s line %0d: vco table longer than %0d", path, line_number, GRID_MAX);
        if (value3 <= 0.0) $fatal(1, "fit %s line %0d: frequency must be positive", path, line_number);
        if (vco_points[row] == vco_length) begin
          vco_grid[vco_length] = value2;
          vco_length++;
        end else if (vco_grid[vco_points[row]] != value2)
          $fatal(1, "fit %s line %0d: vtune %g is off the common grid", path, line_number, value2);
        vco_table[row][vco_points[row]] = value3;
        vco_points[row]++;
      end else if (key == "pump") begin
        if (fields != 5) $fatal(1, "fit %s line %0d: pump needs code, vctrl, up and down", path, line_number);
        parse_code(path, line_number, first, row);
        if (pump_points[row] >= GRID_MAX) $fatal(1, "fit %s line %0d: pump table longer than %0d", path, line_number, GRID_MAX);
        if (value3 < 0.0 || value4 < 0.0) $fatal(1, "fit %s line %0d: pump currents must be positive", path, line_number);
        if (pump_points[row] == pump_length) begin
          pump_grid[pump_length] = value2;
          pump_length++;
        end else if (pump_grid[pump_points[row]] != value2)
          $fatal(1, "fit %s line %0d: vctrl %g is off the common grid", path, line_number, value2);
        up_table[row][pump_points[row]] = value3;
        down_table[row][pump_points[row]] = value4;
        pump_points[row]++;
      end else if (key == "vco_band") begin
        if (fields != 2) $fatal(1, "fit %s line %0d: vco_band takes one band", path, line_number);
        parse_code(path, line_number, first, row);
        if (vco_declared[row]) $fatal(1, "fit %s line %0d: band %0d is declared twice", path, line_number, row);
        vco_declared[row] = 1;
        vco_declaring = 1;
      end else begin
        index = key_index(key);
        if (index < 0) $fatal(1, "fit %s line %0d: unknown key '%s'", path, line_number, key);
        if (fields != 2) $fatal(1, "fit %s line %0d: %s takes one value", path, line_number, key);
        if (scalar_seen[index]) $fatal(1, "fit %s line %0d: %s given twice", path, line_number, key);
        scalar_seen[index] = 1;
        scalar_value[index] = index == CORNER ? 0.0 : value1;
      end
    end
    $fclose(fd);

    for (int k = 0; k < SCALARS; k++)
      if (!scalar_seen[k]) $fatal(1, "fit %s: %s is missing", path, key_name(k));
    check_table(path, 0);
    check_table(path, 1);
    for (int k = 0; k < 16; k++) vco_present[k] = vco_points[k] > 0;

    // a uniform vtune grid is indexed directly, because the ring looks it up many times a cycle
    vco_uniform = 1;
    for (int k = 2; k < vco_length; k++) begin
      value1 = (vco_grid[k] - vco_grid[0]) / (vco_grid[1] - vco_grid[0]) - k;
      if (value1 > 1.0e-9 || value1 < -1.0e-9) vco_uniform = 0;
    end
    for (int k = VDD_V; k < SCALARS; k++)
      if (k != PRECHARGE_V && k != WINDOW_LOW_V && k != WINDOW_HIGH_V && scalar_value[k] <= 0.0)
        $fatal(1, "fit %s: %s must be positive", path, key_name(k));
    if (scalar_value[WINDOW_LOW_V] >= scalar_value[WINDOW_HIGH_V])
      $fatal(1, "fit %s: window_low_v must be below window_high_v", path);
    loaded = 1;
    loaded_path = path;
  endtask

  task automatic load_from_plusarg();
    string path;
    if (!$value$plusargs("fit=%s", path)) $fatal(1, "no fit file, give +fit=PATH");
    load(path);
  endtask

  function automatic real scalar(input int index);
    return scalar_value[index];
  endfunction

  // fractional index of x on a grid, held at its ends
  function automatic real position(input bit pump, input real x);
    int points, low, high, middle;
    real left, right;
    points = pump ? pump_length : vco_length;
    low = 0;
    high = points - 1;
    left = pump ? pump_grid[low] : vco_grid[low];
    right = pump ? pump_grid[high] : vco_grid[high];
    if (x <= left) return 0.0;
    if (x >= right) return points - 1;
    if (!pump && vco_uniform) return (x - left) / (vco_grid[1] - left);
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if ((pump ? pump_grid[middle] : vco_grid[middle]) <= x) low = middle;
      else high = middle;
    end
    left = pump ? pump_grid[low] : vco_grid[low];
    right = pump ? pump_grid[high] : vco_grid[high];
    return low + (x - left) / (right - left);
  endfunction

  // a band that the fit did not measure stops the run, since no other band stands for it
  function automatic real vco_hz(input int band, input real vtune);
    real at;
    int low;
    if (band < 0 || band > 15 || !vco_present[band])
      $fatal(1, "fit %s: band %0d was not measured", loaded_path, band);
    at = position(0, vtune);
    low = $rtoi(at);
    if (low >= vco_length - 1) return vco_table[band][vco_length - 1];
    return vco_table[band][low] + (at - low) * (vco_table[band][low + 1] - vco_table[band][low]);
  endfunction

  function automatic real up_a(input int code, input real vctrl);
    real at;
    int low;
    at = position(1, vctrl);
    low = $rtoi(at);
    if (low >= pump_length - 1) return up_table[code][pump_length - 1];
    return up_table[code][low] + (at - low) * (up_table[code][low + 1] - up_table[code][low]);
  endfunction

  function automatic real down_a(input int code, input real vctrl);
    real at;
    int low;
    at = position(1, vctrl);
    low = $rtoi(at);
    if (low >= pump_length - 1) return down_table[code][pump_length - 1];
    return down_table[code][low] + (at - low) * (down_table[code][low + 1] - down_table[code][low]);
  endfunction

endpackage
