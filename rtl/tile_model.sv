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

  // Parameter file
  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n"
                             || text[last] == "\r")) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic int find_equals(input string text);
    for (int n = 0; n < text.len(); n++)
      if (text[n] == "=") return n;
    return -1;
  endfunction

  // Return the point number of NAME when it starts with STEM, or -1
  function automatic int point_number(input string name, input string stem);
    int number;
    string rest;
    if (name.len() <= stem.len() || name.substr(0, stem.len() - 1) != stem) return -1;
    if ($sscanf(name.substr(stem.len(), name.len() - 1), "%d%s", number, rest) != 1) return -1;
    return (number >= 0 && number < 16) ? number : -1;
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

  function automatic string scalar_name(input int slot);
    case (slot)
      0:  return "ratio_column_4";
      1:  return "ratio_column_16";
      2:  return "ratio_summing_16";
      3:  return "ratio_summing_64";
      4:  return "a0_column";
      5:  return "a0_summing";
      6:  return "offset_column_v";
      7:  return "offset_summing_v";
      8:  return "injection_column_4_v";
      9:  return "injection_column_16_v";
      10: return "injection_summing_16_v";
      11: return "injection_summing_64_v";
      default: return "reset_points";
    endcase
  endfunction

  task automatic read_parameters(input string path);
    int          file, line_number, split, slot, point, table_number;
    string       line, name, value, rest, missing;
    real         number;
    logic [12:0] given;
    logic [15:0] drain_given;
    logic [15:0] vint_given [0:RESET_TABLES-1];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tile_model: cannot open parameter file %s", path);
    given       = '0;
    drain_given = '0;
    for (int t = 0; t < RESET_TABLES; t++) vint_given[t] = '0;
    line_number = 0;

    while ($fgets(line, file)) begin
      line_number++;
      line = trim(line);
      if (line.len() == 0 || line[0] == "*" || line[0] == "#") continue;

      // Split name = value
      split = find_equals(line);
      if (split <= 0 || split == line.len() - 1)
        $fatal(1, "tile_model: %s:%0d: expected name = value, read '%s'", path, line_number, line);
      name  = trim(line.substr(0, split - 1));
      value = trim(line.substr(split + 1, line.len() - 1));
      if ($sscanf(value, "%f%s", number, rest) != 1)
        $fatal(1, "tile_model: %s:%0d: '%s' is not a number", path, line_number, value);

      // Store it once
      slot = -1;
      for (int n = 0; n < 13; n++)
        if (name == scalar_name(n)) slot = n;
      if (slot >= 0) begin
        if (given[slot]) $fatal(1, "tile_model: %s:%0d: %s is set twice", path, line_number, name);
        given[slot] = 1'b1;
        case (slot)
          0:  ratio_column_4 = number;
          1:  ratio_column_16 = number;
          2:  ratio_summing_16 = number;
          3:  ratio_summing_64 = number;
          4:  a0_column = number;
          5:  a0_summing = number;
          6:  offset_column_v = number;
          7:  offset_summing_v = number;
          8:  injection_column_4_v = number;
          9:  injection_column_16_v = number;
          10: injection_summing_16_v = number;
          11: injection_summing_64_v = number;
          default: begin
            if (number != $itor($rtoi(number)))
              $fatal(1, "tile_model: %s:%0d: reset_points must be a whole number", path, line_number);
            reset_points = $rtoi(number);
          end
        endcase
        continue;
      end

      // Reset transfer points
      point = point_number(name, "reset_drain_v_");
      if (point >= 0) begin
        if (drain_given[point]) $fatal(1, "tile_model: %s:%0d: %s is set twice", path, line_number, name);
        drain_given[point]   = 1'b1;
        reset_drain_v[point] = number;
        continue;
      end
      table_number = -1;
      for (int t = 0; t < RESET_TABLES && table_number < 0; t++) begin
        point = point_number(name, table_stem(t));
        if (point >= 0) table_number = t;
      end
      if (table_number >= 0) begin
        if (vint_given[table_number][point])
          $fatal(1, "tile_model: %s:%0d: %s is set twice", path, line_number, name);
        vint_given[table_number][point]   = 1'b1;
        reset_vint_v[table_number][point] = number;
        continue;
      end
      $fatal(1, "tile_model: %s:%0d: unknown parameter %s", path, line_number, name);
    end
    $fclose(file);

    // Check that the file is complete
    if (given != '1) begin
      missing = "";
      for (int n = 0; n < 13; n++)
        if (!given[n]) missing = {missing, " ", scalar_name(n)};
      $fatal(1, "tile_model: %s does not set%s", path, missing);
    end
    if (reset_points < 2 || reset_points > 16)
      $fatal(1, "tile_model: %s: reset_points = %0d is outside 2..16", path, reset_points);
    for (int n = 0; n < 16; n++) begin
      if (n < reset_points && !drain_given[n])
        $fatal(1, "tile_model: %s: reset point %0d lacks its drain level", path, n);
      if (n >= reset_points && drain_given[n])
        $fatal(1, "tile_model: %s: reset point %0d lies beyond reset_points = %0d", path, n, reset_points);
      for (int t = 0; t < RESET_TABLES; t++) begin
        if (n < reset_points && !vint_given[t][n])
          $fatal(1, "tile_model: %s: %s%0d is missing", path, table_stem(t), n);
        if (n >= reset_points && vint_given[t][n])
          $fatal(1, "tile_model: %s: %s%0d lies beyond reset_points = %0d", path, table_stem(t), n,
                 reset_points);
      end
      if (n > 0 && n < reset_points && reset_drain_v[n] <= reset_drain_v[n-1])
        $fatal(1, "tile_model: %s: reset_drain_v_%0d does not rise", path, n);
    end
  endtask

  // Equation values, then the file if one is named
  initial begin
    string path;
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
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    if (ratio_column_4 <= 0.0 || ratio_column_16 <= 0.0 || ratio_summing_16 <= 0.0
        || ratio_summing_64 <= 0.0 || a0_column <= 0.0 || a0_summing <= 0.0)
      $fatal(1, "tile_model: capacitor ratios and OTA gains must be positive");
    -> recompute;
  end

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

endmodule
