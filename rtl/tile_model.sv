// fourhaar tile, real-number model

`timescale 1ns / 1ps

module tile_model (
    input  logic       phi1,
    input  logic       phi2,
    input  logic       rst_n,
    input  logic       start,
    input  logic       expose,
    input  logic       test,
    input  logic [3:0] coef,
    input  logic       all,
    input  logic       gain1,
    input  logic       gain2,
    input  logic [1:0] mode,
    input  logic       sck,
    input  logic       sdi,
    input  real        vref,
    input  real        vaps,
    input  real        vrst,
    input  real        vtest,
    input  real        light   [0:15],
    output logic       valid,
    output logic [3:0] index,
    output logic       conv_b,
    output logic       flag,
    output real        wout
);

  // The CSA and CSB lines lag SR2 by their level shifters and drivers, as on the tile, so the
  // summing stage opens SR2 first and WOUT still reads valid at the fall of VALID
  parameter real DRIVER_DELAY = 5.0;

  // Settling time of the summing stage after its last switch edge
  parameter real SETTLE_TIME = 400.0;

  // Reset transfer tables: plates on their followers with every row reset, then plates held at
  // VAPS with four, two, one and three rows reset at once
  localparam int RESET_TABLES = 5;

  // Block parameters
  real ratio_column_4, ratio_column_16, ratio_summing_16, ratio_summing_64;
  real a0_column, a0_summing;
  real offset_column_v, offset_summing_v;
  real injection_column_4_v, injection_column_16_v;
  real injection_summing_16_v, injection_summing_64_v;
  int  reset_points;
  real reset_drain_v [0:15];
  real reset_vint_v  [0:RESET_TABLES-1][0:15];
  event recompute;

  // Sequencer
  logic [3:0] rs, rst, dsel, csa, csb;
  logic       sr1, sr2, g1, g2;

  sequencer control (.*);

  logic [3:0] csa_line, csb_line;
  assign #(DRIVER_DELAY) csa_line = csa;
  assign #(DRIVER_DELAY) csb_line = csb;

  // Pixel reset transfer. A reset that ends with the plate held at VAPS leaves a little less
  // charge on the follower's gate than one that ends with the plate on the follower. The reset
  // switches that open together kick their shared drains, so the level also depends on how many
  // rows are reset at once.
  function automatic real reset_transfer(input real drain, input logic held, input int rows);
    int n, table_number;
    if (held !== 1'b1 && rows == 4) table_number = 0;
    else if (held === 1'b1 && rows == 4) table_number = 1;
    else if (held === 1'b1 && rows == 2) table_number = 2;
    else if (held === 1'b1 && rows == 1) table_number = 3;
    else if (held === 1'b1 && rows == 3) table_number = 4;
    else $fatal(1, "tile_model: no reset transfer for %0d rows reset at once with the plates %s", rows,
                held === 1'b1 ? "held" : "on their followers");
    if (drain < reset_drain_v[0] || drain > reset_drain_v[reset_points-1])
      $fatal(1, "tile_model: drain level %.4f V lies outside the reset transfer (%.4f to %.4f V)",
             drain, reset_drain_v[0], reset_drain_v[reset_points-1]);
    n = 0;
    while (n < reset_points - 2 && drain > reset_drain_v[n+1]) n++;
    return reset_vint_v[table_number][n] + (drain - reset_drain_v[n])
           * (reset_vint_v[table_number][n+1] - reset_vint_v[table_number][n]) / (reset_drain_v[n+1] - reset_drain_v[n]);
  endfunction

  // Closed-loop charge gain of a stage with four inputs
  function automatic real stage_gain(input real ratio, input real a0);
    real beta;
    beta = 1.0 / (1.0 + 4.0 * ratio);
    return ratio / (1.0 + 1.0 / (a0 * beta));
  endfunction

  // Count summing-stage switch edges, and each one again when its settling time is over
  int summing_edges = 0, settled_edges = 0;

  always @(sr2, csa_line, csb_line) begin
    summing_edges = summing_edges + 1;
    settled_edges <= #(SETTLE_TIME) summing_edges;
  end

  // Light moves
  for (genvar k = 0; k < 16; k++) begin : light_watch
    always @(light[k]) -> recompute;
  end

  // Analog state
  real reset_level  [0:15];
  real vint         [0:15];
  real plate        [0:15];
  real plate_held   [0:15];
  real vamp         [0:3];
  real bottom       [0:3];
  real bottom_held  [0:3];
  real wout_settled;
  bit  powered;

  // Take every pixel as reset to VRST at the first release of RST_N, so that a readout
  // without EXPOSE reads its light against a defined level
  always @(posedge rst_n)
    if (!powered) begin
      powered = 1'b1;
      for (int k = 0; k < 16; k++) reset_level[k] = reset_transfer(vrst, 1'b1, 4);
      -> recompute;
    end

  // Stages start unknown until their reset switches first close
  initial
    for (int k = 0; k < 16; k++) begin
      reset_level[k] = $sqrt(-1.0);
      plate_held[k]  = $sqrt(-1.0);
      if (k < 4) begin
        bottom[k]      = $sqrt(-1.0);
        bottom_held[k] = $sqrt(-1.0);
      end
    end

  always @(rs, rst, dsel, sr1, sr2, csa_line, csb_line, g1, g2, vref, vaps, vrst, vtest,
           summing_edges, settled_edges, recompute) begin
    real ratio_column, ratio_summing, gain_column, gain_summing, moved;

    // Pixels
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) begin
        int k;
        k = 4 * i + j;
        if (rst[i] === 1'b1)
          reset_level[k] = reset_transfer(dsel[j] === 1'b1 ? vtest : vrst, rs[i], $countones(rst));
        vint[k]  = rst[i] === 1'b1 ? reset_level[k] : reset_level[k] - light[k];
        plate[k] = rs[i] === 1'b1 ? vaps : vint[k];
      end

    // Column stages
    ratio_column = g1 === 1'b1 ? ratio_column_16 : ratio_column_4;
    gain_column  = stage_gain(ratio_column, a0_column);
    for (int j = 0; j < 4; j++) begin
      moved = 0.0;
      for (int i = 0; i < 4; i++) begin
        if (sr1 === 1'b1) plate_held[4*i+j] = plate[4*i+j];
        moved = moved + plate[4*i+j] - plate_held[4*i+j];
      end
      if (sr1 === 1'b1)
        vamp[j] = vref + offset_column_v;
      else
        vamp[j] = vref + offset_column_v
                + (g1 === 1'b1 ? injection_column_16_v : injection_column_4_v)
                - gain_column * moved;
    end

    // Summing stage
    ratio_summing = g2 === 1'b1 ? ratio_summing_64 : ratio_summing_16;
    gain_summing  = stage_gain(ratio_summing, a0_summing);
    moved = 0.0;
    for (int j = 0; j < 4; j++) begin
      if (csa_line[j] === 1'b1) bottom[j] = vamp[j];
      else if (csb_line[j] === 1'b1) bottom[j] = vref;
      if (sr2 === 1'b1) bottom_held[j] = bottom[j];
      moved = moved + bottom[j] - bottom_held[j];
    end
    if (sr2 === 1'b1)
      wout_settled = vref + offset_summing_v;
    else
      wout_settled = vref + offset_summing_v
                   + (g2 === 1'b1 ? injection_summing_64_v : injection_summing_16_v)
                   - gain_summing * moved;

    wout = summing_edges != settled_edges ? $sqrt(-1.0) : wout_settled;
  end

  // Parameter file of name = value lines. Icarus has no associative arrays, so the names read
  // and their values stand in two queues and are looked up by a linear search.
  string parameter_file;
  string file_names  [$];
  real   file_values [$];
  int    file_lines  [$];

  function automatic string trimmed(input string text);
    int first, last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n"
                             || text[last] == "\r")) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Accept [sign] digits [. digits] [e [sign] digits] and nothing else. $sscanf is not used,
  // because Icarus and Verilator count its fields differently.
  function automatic bit is_number(input string text);
    int n, digits;
    n = 0;
    digits = 0;
    if (n < text.len() && (text[n] == "+" || text[n] == "-")) n++;
    while (n < text.len() && is_digit(text[n])) begin
      n++;
      digits++;
    end
    if (n < text.len() && text[n] == ".") n++;
    while (n < text.len() && is_digit(text[n])) begin
      n++;
      digits++;
    end
    if (digits == 0) return 1'b0;
    if (n < text.len() && (text[n] == "e" || text[n] == "E")) begin
      n++;
      if (n < text.len() && (text[n] == "+" || text[n] == "-")) n++;
      digits = 0;
      while (n < text.len() && is_digit(text[n])) begin
        n++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return n == text.len();
  endfunction

  function automatic int position(input string name);
    foreach (file_names[n])
      if (file_names[n] == name) return n;
    return -1;
  endfunction

  task automatic read_file(input string path);
    int    file, line_number, split;
    string line, name, value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tile_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      line = trimmed(line);
      if (line.len() == 0 || line[0] == "*" || line[0] == "#") continue;

      // Split at the first equals sign
      split = -1;
      for (int n = line.len() - 1; n >= 0; n--)
        if (line[n] == "=") split = n;
      if (split <= 0 || split == line.len() - 1)
        $fatal(1, "tile_model: %s:%0d: expected name = value, read '%s'", path, line_number, line);
      name  = trimmed(line.substr(0, split - 1));
      value = trimmed(line.substr(split + 1, line.len() - 1));

      // Keep each name once, with a number
      if (!is_number(value))
        $fatal(1, "tile_model: %s:%0d: '%s' is not a number", path, line_number, value);
      if (position(name) >= 0)
        $fatal(1, "tile_model: %s:%0d: %s is set twice, first on line %0d", path, line_number, name,
               file_lines[position(name)]);
      file_names.push_back(name);
      file_values.push_back(value.atoreal());
      file_lines.push_back(line_number);
    end
    $fclose(file);
  endtask

  // Remove NAME from the values read and return its value
  function automatic real take(input string name);
    int  n;
    real value;
    n = position(name);
    if (n < 0) $fatal(1, "tile_model: %s: %s is missing", parameter_file, name);
    value = file_values[n];
    file_names.delete(n);
    file_values.delete(n);
    file_lines.delete(n);
    return value;
  endfunction

  function automatic string table_stem(input int table_number);
    case (table_number)
      0:       return "reset_vint_v_";
      1:       return "reset_vint_held_rows4_v_";
      2:       return "reset_vint_held_rows2_v_";
      3:       return "reset_vint_held_rows1_v_";
      default: return "reset_vint_held_rows3_v_";
    endcase
  endfunction

  task automatic read_parameters();
    real points;

    read_file(parameter_file);
    ratio_column_4         = take("ratio_column_4");
    ratio_column_16        = take("ratio_column_16");
    ratio_summing_16       = take("ratio_summing_16");
    ratio_summing_64       = take("ratio_summing_64");
    a0_column              = take("a0_column");
    a0_summing             = take("a0_summing");
    offset_column_v        = take("offset_column_v");
    offset_summing_v       = take("offset_summing_v");
    injection_column_4_v   = take("injection_column_4_v");
    injection_column_16_v  = take("injection_column_16_v");
    injection_summing_16_v = take("injection_summing_16_v");
    injection_summing_64_v = take("injection_summing_64_v");

    // Take the reset transfer points, at rising drain levels
    points = take("reset_points");
    if (points != $itor($rtoi(points)) || points < 2.0 || points > 16.0)
      $fatal(1, "tile_model: %s: reset_points = %g is not a whole number in 2..16", parameter_file, points);
    reset_points = $rtoi(points);
    for (int n = 0; n < reset_points; n++) begin
      reset_drain_v[n] = take($sformatf("reset_drain_v_%0d", n));
      if (n > 0 && reset_drain_v[n] <= reset_drain_v[n-1])
        $fatal(1, "tile_model: %s: reset_drain_v_%0d does not rise", parameter_file, n);
      for (int t = 0; t < RESET_TABLES; t++)
        reset_vint_v[t][n] = take($sformatf("%s%0d", table_stem(t), n));
    end

    // Refuse any name left over
    if (file_names.size() > 0)
      $fatal(1, "tile_model: %s:%0d: unknown parameter %s", parameter_file, file_lines[0], file_names[0]);
  endtask

  // Equation values, or the file's when one is named
  initial begin
    if ($value$plusargs("params=%s", parameter_file)) begin
      read_parameters();
    end else begin
      ratio_column_4         = 1.0 / 4.0;
      ratio_column_16        = 1.0 / 16.0;
      ratio_summing_16       = 1.0 / 4.0;
      ratio_summing_64       = 1.0 / 16.0;
      a0_column              = 1.0e12;
      a0_summing             = 1.0e12;
      offset_column_v        = 0.0;
      offset_summing_v       = 0.0;
      injection_column_4_v   = 0.0;
      injection_column_16_v  = 0.0;
      injection_summing_16_v = 0.0;
      injection_summing_64_v = 0.0;
      reset_points           = 2;
      reset_drain_v[0]       = 0.0;
      reset_drain_v[1]       = 3.6;
      for (int t = 0; t < RESET_TABLES; t++) begin
        reset_vint_v[t][0] = -0.8;
        reset_vint_v[t][1] = 2.8;
      end
    end
    if (ratio_column_4 <= 0.0 || ratio_column_16 <= 0.0 || ratio_summing_16 <= 0.0
        || ratio_summing_64 <= 0.0 || a0_column <= 0.0 || a0_summing <= 0.0)
      $fatal(1, "tile_model: capacitor ratios and OTA gains must be positive");
    -> recompute;
  end

endmodule
