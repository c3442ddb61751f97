// Sequencer testbench around the tile model

`timescale 1ns / 1ps

module sequencer_bench;

  localparam real VREF = 1.6;
  localparam real VAPS = 1.52;
  localparam real VRST = 2.3;
  localparam real TOLERANCE = 4.0e-3;
  localparam int  PRINT_LIMIT = 40;
  localparam logic [1:0] HAAR = 2'd0, WALSH = 2'd1, LOADED = 2'd2, REFUSED = 2'd3;

  // Tile pins
  logic       phi1 = 1'b0, phi2 = 1'b0, rst_n, start = 1'b0, expose = 1'b0;
  logic       test = 1'b0, all = 1'b0, gain1 = 1'b1, gain2 = 1'b1;
  logic [3:0] coef = 4'd0;
  logic [1:0] mode = 2'd0;
  logic       sck = 1'b0, sdi = 1'b0, flag;
  real        vref = VREF, vaps = VAPS, vrst = VRST, vtest = 1.9;
  real        light [0:15];
  logic       valid, conv_b;
  logic [3:0] index;
  real        wout;

  tile_model tile (.*);

  // Two-phase clock
  always begin
    #50 phi1 = 1'b1;
    #440 phi1 = 1'b0;
    #60 phi2 = 1'b1;
    #440 phi2 = 1'b0;
    #10;
  end

  // Failures
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL at %.0f ns: %0s", $realtime, what);
    if (failures == PRINT_LIMIT) $display("further failures are counted but not printed");
  endtask

  // Haar weights of one row (column = 0) or column (column = 1)
  function automatic int haar_weight(input int pattern, input bit column, input int n);
    int block, kind, half;
    bit pair_differs;
    if (pattern < 4) begin
      if (column ? pattern % 2 == 1 : pattern / 2 == 1) return n < 2 ? 1 : -1;
      return 1;
    end
    block = (pattern - 4) / 3;
    kind  = (pattern - 4) % 3;
    half  = column ? block % 2 : block / 2;
    if (n / 2 != half) return 0;
    pair_differs = column ? kind != 0 : kind != 1;
    return (pair_differs && n % 2 == 1) ? -1 : 1;
  endfunction

  // Walsh weights of one row or column, element 0 first
  function automatic int walsh_weight(input int pattern, input bit column, input int n);
    string signs;
    case (column ? pattern % 4 : pattern / 4)
      0:       signs = "++++";
      1:       signs = "++--";
      2:       signs = "+--+";
      default: signs = "+-+-";
    endcase
    return signs[n] == "+" ? 1 : -1;
  endfunction

  function automatic real after_reset(input real drain);
    return drain - 0.8;
  endfunction

  // Reference steps. Each step runs from one clock rise to the next.
  localparam logic [2:0] A = 3'd0, B = 3'd1, C = 3'd2, D = 3'd3;
  localparam logic [2:0] R1 = 3'd4, R2 = 3'd5, T1 = 3'd6, T2 = 3'd7;

  typedef struct packed {
    logic [2:0] phase;
    logic [1:0] mode;
    logic [3:0] pattern;
    logic [7:0] rows;
    logic [7:0] columns;
    logic       readout;
    logic       test;
    logic       second;
    logic       frame;
    logic       first;
    logic       gain1;
    logic       gain2;
  } step_t;

  // Icarus has no queue of structs, so the plan keeps each step as a packed vector
  logic [$bits(step_t)-1:0] plan [$];
  step_t       now;
  bit          held;
  logic        start_last, start_before, expose_last, expose_before;
  logic        expected_g1, expected_g2, expected_conv_b;
  logic [3:0]  expected_index;
  logic        expected_flag;
  real         level [0:15];

  function automatic string phase_name(input logic [2:0] phase);
    case (phase)
      A: return "A";
      B: return "B";
      C: return "C";
      D: return "D";
      R1: return "R1";
      R2: return "R2";
      T1: return "T1";
      default: return "T2";
    endcase
  endfunction

  function automatic string mode_name(input logic [1:0] which);
    case (which)
      HAAR:    return "Haar";
      WALSH:   return "Walsh";
      LOADED:  return "loaded";
      default: return "refused";
    endcase
  endfunction

  function automatic string readout_name(input bit test_mode, input bit second);
    if (!test_mode) return "normal";
    if (second) return "test-mode (signal sample)";
    return "test-mode (reset sample)";
  endfunction

  function automatic step_t make_step(input logic [2:0] phase, input bit frame);
    step_t step;
    step = '0;
    step.phase = phase;
    step.frame = frame;
    return step;
  endfunction

  // Weight of row or column n in a step, two bits each in two's complement
  function automatic int weight(input step_t step, input bit column, input int n);
    logic signed [1:0] code;
    if (!step.readout) return 0;
    code = (column ? step.columns : step.rows) >> (2 * n);
    return code;
  endfunction

  // Shift register as the host fills it
  logic [15:0] shifted = '0;

  always @(posedge sck or negedge rst_n)
    if (rst_n === 1'b0) shifted = '0;
    else begin
      if (start === 1'b1) fail("the bench moved SCK with START high");
      shifted = {shifted[14:0], sdi};
    end

  // Pattern latch, loaded from the shift register at an accepted START
  logic [7:0] latched_rows, latched_columns;

  function automatic int trit(input logic plus, input logic minus);
    if (plus && !minus) return 1;
    if (minus && !plus) return -1;
    return 0;
  endfunction

  task automatic latch_pattern(input logic [1:0] which);
    int  rows [0:3];
    int  columns [0:3];
    int  minus_rows;
    bit  conflict;
    minus_rows = 0;
    conflict   = 1'b0;
    for (int n = 0; n < 4; n++) begin
      rows[n]    = trit(shifted[12+n], shifted[8+n]);
      columns[n] = trit(shifted[4+n], shifted[n]);
      if (rows[n] == -1) minus_rows++;
      if ((shifted[12+n] && shifted[8+n]) || (shifted[4+n] && shifted[n])) conflict = 1'b1;
    end

    // Negate rows and columns together when more than two rows are -1
    for (int n = 0; n < 4; n++) begin
      if (minus_rows > 2) begin
        rows[n]    = -rows[n];
        columns[n] = -columns[n];
      end
      latched_rows[2*n +: 2]    = rows[n];
      latched_columns[2*n +: 2] = columns[n];
    end
    expected_flag = which == LOADED && conflict;
  endtask

  // Weights of one pattern in a mode, two bits each
  function automatic logic [7:0] pattern_codes(input logic [1:0] which, input int pattern,
                                               input bit column);
    logic [7:0] codes;
    int         value;
    if (which == LOADED) return column ? latched_columns : latched_rows;
    for (int n = 0; n < 4; n++) begin
      value = which == WALSH ? walsh_weight(pattern, column, n) : haar_weight(pattern, column, n);
      codes[2*n +: 2] = value;
    end
    return codes;
  endfunction

  task automatic append_slot(input bit frame);
    plan.push_back(make_step(A, frame));
    plan.push_back(make_step(B, frame));
    plan.push_back(make_step(C, frame));
    plan.push_back(make_step(D, frame));
  endtask

  task automatic append_readout(input logic [1:0] which, input int first_pattern,
                                input bit read_all, input bit test_mode, input bit high1,
                                input bit high2);
    step_t step;
    int    last;
    bit    opening;
    if (which == LOADED) begin
      first_pattern = 0;
      read_all      = 1'b0;
    end
    last = read_all ? 15 : first_pattern;
    opening = 1'b1;
    for (int pattern = first_pattern; pattern <= last; pattern++)
      for (int sample = 0; sample < (test_mode ? 2 : 1); sample++) begin
        step = '0;
        step.mode    = which;
        step.pattern = pattern;
        step.rows    = pattern_codes(which, pattern, 1'b0);
        step.columns = pattern_codes(which, pattern, 1'b1);
        step.readout = 1'b1;
        step.test    = test_mode;
        step.second  = sample == 1;
        step.gain1   = high1;
        step.gain2   = high2;
        if (test_mode) begin
          step.phase = sample == 0 ? R1 : T1;
          step.first = opening;
          opening    = 1'b0;
          plan.push_back(step);
          step.first = 1'b0;
          step.phase = sample == 0 ? R2 : T2;
          plan.push_back(step);
        end
        for (int phase = 0; phase < 4; phase++) begin
          step.phase = phase;
          step.first = opening;
          opening    = 1'b0;
          plan.push_back(step);
        end
      end
  endtask

  function automatic bit plan_busy();
    step_t step;
    for (int n = 0; n < plan.size(); n++) begin
      step = plan[n];
      if (step.readout || step.frame) return 1'b1;
    end
    return 1'b0;
  endfunction

  // Pixel levels that a step leaves behind
  task automatic take_step_effects();
    if (now.first) begin
      expected_g1 = !now.gain1;
      expected_g2 = !now.gain2;
    end
    if (now.phase == D && now.readout) begin
      expected_index  = now.pattern;
      expected_conv_b = now.second;
    end
    if ((now.frame && now.phase == A) || now.phase == R1)
      for (int k = 0; k < 16; k++) level[k] = after_reset(vrst);
    if (now.phase == T1 || now.phase == T2)
      for (int i = 0; i < 4; i++)
        if (weight(now, 0, i) == (now.phase == T1 ? 1 : -1))
          for (int j = 0; j < 4; j++)
            level[4*i+j] = after_reset(weight(now, 1, j) == (now.phase == T1 ? 1 : -1)
                                       ? vtest : vrst);
  endtask

  // Advance the reference at every clock rise. START and EXPOSE act at the rise after the
  // first one that sees them high, because they pass two flip-flops.
  always @(posedge phi1 or posedge phi2)
    if (!held) begin
      bit    start_seen, expose_seen, busy;
      int    last_kept;
      step_t step;

      start_seen    = start_last && !start_before;
      expose_seen   = expose_last && !expose_before;
      start_before  = start_last;
      start_last    = start;
      expose_before = expose_last;
      expose_last   = expose;
      busy = expose_seen || now.readout || now.frame || plan_busy();

      // Keep the conversion in progress up to its D, then reset the frame
      if (expose_seen) begin
        last_kept = -1;
        if (now.phase != D)
          for (int n = 0; n < plan.size() && last_kept < 0; n++) begin
            step = plan[n];
            if (step.phase == D) last_kept = n;
          end
        while (plan.size() > last_kept + 1) void'(plan.pop_back());
        append_slot(1'b1);
      end

      // Step
      if (plan.size() == 0) begin
        if (phi2) fail("reference: an idle slot would start at a PHI2 rise");
        append_slot(1'b0);
      end
      now = plan.pop_front();
      take_step_effects();

      // Latch the pattern of an accepted readout and queue it after the slot in progress
      if (start_seen && !busy && mode != REFUSED) begin
        latch_pattern(mode);
        append_readout(mode, coef, all, test, gain1, gain2);
      end
    end

  // RST_N stops everything at once, and the sequencer runs again after the next PHI2 fall
  always @(negedge rst_n) begin
    if (now.phase == T1 || now.phase == T2)
      for (int k = 0; k < 16; k++) level[k] = $sqrt(-1.0);
    held = 1'b1;
    plan.delete();
    now = make_step(D, 1'b0);
    {start_last, start_before, expose_last, expose_before} = '0;
    {expected_g1, expected_g2, expected_conv_b, expected_flag} = '0;
    expected_index = 4'd0;
  end

  always @(negedge phi2)
    if (held && rst_n === 1'b1) held = 1'b0;

  initial begin
    held = 1'b1;
    now = make_step(D, 1'b0);
    expected_flag = 1'b0;
    for (int k = 0; k < 16; k++) begin
      level[k] = after_reset(VRST);
      light[k] = 0.0;
    end
  end

  // Phase table, from the conversion timing of the tile
  task automatic check_outputs();
    logic [3:0] want_rs, want_rst, want_dsel, want_csa, want_csb;
    logic       want_sr1, want_sr2, want_valid;
    int         row [0:3];
    int         column [0:3];
    string      where;

    for (int n = 0; n < 4; n++) begin
      row[n]    = weight(now, 0, n);
      column[n] = weight(now, 1, n);
    end

    // Rows: sample state in A, hold state from B to D, all selected in R, all at VAPS in T
    for (int i = 0; i < 4; i++)
      case (now.phase)
        A:       want_rs[i] = row[i] != 1;
        R1, R2:  want_rs[i] = 1'b0;
        T1, T2:  want_rs[i] = 1'b1;
        default: want_rs[i] = row[i] != -1;
      endcase

    // Pixel resets and drains
    for (int n = 0; n < 4; n++) begin
      want_rst[n]  = now.frame
                   || (now.phase == R1 && phi1)
                   || (now.phase == T1 && phi1 && row[n] == 1)
                   || (now.phase == T2 && phi2 && row[n] == -1);
      want_dsel[n] = (now.phase == T1 && column[n] == 1) || (now.phase == T2 && column[n] == -1);
    end

    // Stage switches: both stages reset in A and in the test-mode resets
    want_sr1 = phi1 && (now.phase == A || now.phase == R1 || now.phase == T1);
    want_sr2 = phi1 && (now.phase == A || now.phase == C || now.phase == R1 || now.phase == T1);
    for (int j = 0; j < 4; j++)
      case (now.phase)
        A, R1, T1: begin want_csa[j] = 1'b0; want_csb[j] = phi1; end
        B, R2, T2: begin want_csa[j] = 1'b0; want_csb[j] = phi2; end
        C:         begin want_csa[j] = phi1 && column[j] == 1;  want_csb[j] = phi1 && column[j] != 1;  end
        default:   begin want_csa[j] = phi2 && column[j] == -1; want_csb[j] = phi2 && column[j] != -1; end
      endcase
    want_valid = now.phase == D && now.readout && phi2;

    if (now.frame) where = "frame reset";
    else if (!now.readout) where = "idle";
    else where = $sformatf("%0s pattern %0d %0s", mode_name(now.mode), now.pattern,
                           readout_name(now.test, now.second));
    where = $sformatf("step %0s, %0s, phi1 %b phi2 %b", phase_name(now.phase), where, phi1, phi2);
    compare("rs", tile.control.rs, want_rs, where);
    compare("rst", tile.control.rst, want_rst, where);
    compare("dsel", tile.control.dsel, want_dsel, where);
    compare("sr1", {3'b0, tile.control.sr1}, {3'b0, want_sr1}, where);
    compare("sr2", {3'b0, tile.control.sr2}, {3'b0, want_sr2}, where);
    compare("csa", tile.control.csa, want_csa, where);
    compare("csb", tile.control.csb, want_csb, where);
    compare("g1", {3'b0, tile.control.g1}, {3'b0, expected_g1}, where);
    compare("g2", {3'b0, tile.control.g2}, {3'b0, expected_g2}, where);
    compare("valid", {3'b0, valid}, {3'b0, want_valid}, where);
    compare("index", index, expected_index, where);
    compare("conv_b", {3'b0, conv_b}, {3'b0, expected_conv_b}, where);
    compare("flag", {3'b0, flag}, {3'b0, expected_flag}, where);
  endtask

  int checks = 0;

  task automatic compare(input string name, input logic [3:0] got, input logic [3:0] want,
                         input string where);
    checks++;
    if (got !== want) fail($sformatf("%s is %b, expected %b (%s)", name, got, want, where));
  endtask

  // Check just after each clock edge and just before the next
  initial forever begin
    #49 check_outputs();
    #2 check_outputs();
    #438 check_outputs();
    #2 check_outputs();
    #58 check_outputs();
    #2 check_outputs();
    #438 check_outputs();
    #2 check_outputs();
    #9;
  end

  // WOUT against the readout equation at every VALID fall
  int  reads = 0;
  real last_wout, previous_wout;

  always @(posedge valid) if (valid === 1'b1) begin
    @(negedge valid);
    if (rst_n === 1'b1) check_read();
  end

  task automatic check_read();
    real gain, sum, expected;
    gain = 4.0 / ((now.gain1 ? 4.0 : 16.0) * (now.gain2 ? 16.0 : 64.0));
    sum  = 0.0;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++)
        sum += weight(now, 0, i) * weight(now, 1, j) * (level[4*i+j] - light[4*i+j] - vaps);
    expected = vref + gain * sum;
    reads++;
    previous_wout = last_wout;
    last_wout     = wout;
    if (index !== now.pattern || conv_b !== now.second)
      fail($sformatf("read index %0d conv_b %b, expected %0d and %b", index, conv_b, now.pattern,
                     now.second));
    if (expected != expected)
      fail($sformatf("read index %0d: the bench has no pixel levels to compare with", index));
    else if (wout != wout || wout - expected > TOLERANCE || expected - wout > TOLERANCE)
      fail($sformatf("read index %0d conv_b %b: WOUT %.6f V, equation %.6f V", index, conv_b,
                     wout, expected));
  endtask

  // The summing stage switched less than 400 ns before, so WOUT must read invalid
  always @(posedge valid) if (valid === 1'b1) begin
    #10;
    if (rst_n === 1'b1 && wout == wout)
      fail($sformatf("WOUT reads %.6f V 10 ns after VALID rises, inside the settling time", wout));
  end

  // Resets seen on the pixel rows
  int row_resets = 0;

  always @(posedge tile.control.rst[0] or posedge tile.control.rst[1]
           or posedge tile.control.rst[2] or posedge tile.control.rst[3])
    row_resets++;

  // Hold RS from C to the end of D. RS changes in its edge's nonblocking update, after the
  // reference has taken the step that the edge begins.
  always @(tile.control.rs)
    if (!held && rst_n === 1'b1 && (now.phase == C || now.phase == D))
      fail($sformatf("rs moved to %b in %s", tile.control.rs, phase_name(now.phase)));

  // Require SR2 open at every CSA and CSB opening, after the line drivers' delay
  logic [7:0] summing_switches = '0;

  always @(tile.csa_line or tile.csb_line) begin
    if (!held && rst_n === 1'b1 && (summing_switches & ~{tile.csa_line, tile.csb_line}) != '0
        && tile.control.sr2 !== 1'b0)
      fail($sformatf("csa %b csb %b opened with SR2 still closed", tile.csa_line, tile.csb_line));
    summing_switches = {tile.csa_line, tile.csb_line};
  end

  // Scenario steps
  task automatic raise_start(input logic [1:0] which, input int coefficient, input bit read_all,
                             input bit test_mode, input bit high1, input bit high2);
    mode  = which;
    coef  = coefficient;
    all   = read_all;
    test  = test_mode;
    gain1 = high1;
    gain2 = high2;
    start = 1'b1;
    #1000 start = 1'b0;

    // Move the inputs, which the readout must have latched
    mode  = ~mode;
    coef  = ~coef;
    all   = ~all;
    test  = ~test;
    gain1 = ~gain1;
    gain2 = ~gain2;
  endtask

  // Raise START in the gap before a PHI1 rise
  task automatic readout(input logic [1:0] which, input int coefficient, input bit read_all,
                         input bit test_mode, input bit high1, input bit high2);
    @(negedge phi2);
    #5 raise_start(which, coefficient, read_all, test_mode, high1, high2);
  endtask

  // Shift a pattern word in on SDI, bit 15 first
  task automatic shift_word(input logic [15:0] word);
    for (int n = 15; n >= 0; n--) begin
      sdi = word[n];
      #30 sck = 1'b1;
      #30 sck = 1'b0;
    end
  endtask

  // Build a pattern word from row and column weights, element 0 first. An x sets both bits.
  function automatic logic [15:0] word_of(input string rows, input string columns);
    logic [15:0] word;
    word = '0;
    for (int n = 0; n < 4; n++) begin
      word[12+n] = rows[n] == "+" || rows[n] == "x";
      word[8+n]  = rows[n] == "-" || rows[n] == "x";
      word[4+n]  = columns[n] == "+" || columns[n] == "x";
      word[n]    = columns[n] == "-" || columns[n] == "x";
    end
    return word;
  endfunction

  // Draw each row and column weight from +1, -1 and 0 with equal odds, from a fixed seed
  int seed = 20261;

  task automatic draw_word(output logic [15:0] word);
    int draw;
    word = '0;
    for (int n = 0; n < 8; n++) begin
      draw = $unsigned($random(seed)) % 3;
      if (draw == 1) word[n < 4 ? 12 + n : n] = 1'b1;
      if (draw == 2) word[n < 4 ? 8 + n : n - 4] = 1'b1;
    end
  endtask

  function automatic int minus_rows_of(input logic [15:0] word);
    int count;
    count = 0;
    for (int n = 0; n < 4; n++)
      if (trit(word[12+n], word[8+n]) == -1) count++;
    return count;
  endfunction

  // Tell whether any pixel of a word has weight +1
  function automatic bit has_plus_pixel(input logic [15:0] word);
    bit found;
    found = 1'b0;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++)
        if (trit(word[12+i], word[8+i]) * trit(word[4+j], word[j]) == 1) found = 1'b1;
    return found;
  endfunction

  task automatic wait_idle();
    do begin
      @(posedge phi1);
      #1;
    end while (now.readout || now.frame || plan_busy() || held);
    #2000;
  endtask

  // Wait for the D of an idle slot, so that the next PHI1 rise starts a slot
  task automatic wait_slot_end();
    do begin
      @(posedge phi2);
      #1;
    end while (now.readout || now.frame || now.phase != D);
  endtask

  task automatic wait_step(input logic [2:0] phase, input int pattern, input bit second);
    do begin
      @(posedge phi1 or posedge phi2);
      #1;
    end while (!(now.readout && now.phase == phase && now.pattern == pattern && now.second == second));
  endtask

  task automatic expect_reads(input int reads_before, input int count, input string what);
    if (reads - reads_before != count)
      fail($sformatf("%s: %0d reads, expected %0d", what, reads - reads_before, count));
  endtask

  task automatic expect_flag(input logic want, input string what);
    if (flag !== want) fail($sformatf("%s: FLAG is %b, expected %b", what, flag, want));
  endtask

  // Compare conversion B of a test-mode read with its conversion A
  task automatic expect_no_step(input string what);
    if (last_wout != last_wout || previous_wout != previous_wout
        || last_wout - previous_wout > TOLERANCE || previous_wout - last_wout > TOLERANCE)
      fail($sformatf("%s: conversion B reads %.6f V and conversion A %.6f V", what, last_wout,
                     previous_wout));
  endtask

  task automatic set_image(input real scale);
    for (int k = 0; k < 16; k++) light[k] = scale * (0.02 + 0.05 * ((5 * k + 3) % 16));
  endtask

  task automatic dark();
    for (int k = 0; k < 16; k++) light[k] = 0.0;
  endtask

  task automatic scenario(input string name);
    $display("scenario: %s (%0d failures so far)", name, failures);
  endtask

  // Assert RST_N in one step of a readout, release it and read again
  task automatic reset_during(input logic [2:0] phase, input logic [1:0] which, input bit test_mode,
                              input bit second, input int hold_ns);
    int reads_before, pattern;
    scenario($sformatf("RST_N asserted in %s of a %0s %0s readout, held %0d ns", phase_name(phase),
                       mode_name(which), readout_name(test_mode, second), hold_ns));
    if (test_mode) dark();
    else set_image(0.8);
    pattern = which == LOADED ? 0 : 3;
    if (which == LOADED) shift_word(word_of("+-0+", "-++0"));
    readout(which, 2, 1'b1, test_mode, 1'b1, 1'b1);
    wait_step(phase, pattern, second);
    #200 rst_n = 1'b0;
    #(hold_ns) rst_n = 1'b1;
    wait_idle();

    // Recover with a test-mode read, which resets every pixel, then a normal one
    dark();
    reads_before = reads;
    readout(HAAR, 5, 1'b0, 1'b1, 1'b0, 1'b1);
    wait_idle();
    set_image(0.5);
    readout(HAAR, 11, 1'b0, 1'b0, 1'b1, 1'b0);
    wait_idle();
    expect_reads(reads_before, 3, "recovery after RST_N");
  endtask

  // Scenarios
  initial begin
    int          reads_before, resets, negated, stepless;
    real         first_wout;
    logic [15:0] word;
    logic [17:0] order;

    rst_n <= 1'b0;
    #302 rst_n = 1'b1;

    scenario("idle after reset release");
    #6000;

    for (int setting = 0; setting < 4; setting++) begin
      scenario($sformatf("normal readout of all sixteen Haar coefficients, gain1 %0d gain2 %0d",
                         setting / 2 == 0, setting % 2 == 0));
      set_image(0.8);
      reads_before = reads;
      readout(HAAR, 0, 1'b1, 1'b0, setting / 2 == 0, setting % 2 == 0);
      wait_idle();
      expect_reads(reads_before, 16, "normal readout");
    end

    for (int setting = 0; setting < 4; setting++) begin
      scenario($sformatf("test-mode readout of all sixteen Haar coefficients, gain1 %0d gain2 %0d, VTEST %.2f V",
                         setting / 2 == 0, setting % 2 == 0, 1.45 + 0.25 * setting));
      dark();
      vtest = 1.45 + 0.25 * setting;
      reads_before = reads;
      readout(HAAR, 0, 1'b1, 1'b1, setting / 2 == 0, setting % 2 == 0);
      wait_idle();
      expect_reads(reads_before, 32, "test-mode readout");
    end
    vtest = 1.9;

    scenario("single Haar coefficients and a partial ALL");
    set_image(0.6);
    reads_before = reads;
    readout(HAAR, 0, 1'b0, 1'b0, 1'b1, 1'b0);
    wait_idle();
    readout(HAAR, 3, 1'b0, 1'b0, 1'b0, 1'b1);
    wait_idle();
    readout(HAAR, 15, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    readout(HAAR, 13, 1'b1, 1'b0, 1'b0, 1'b0);
    wait_idle();
    dark();
    readout(HAAR, 6, 1'b0, 1'b1, 1'b1, 1'b0);
    wait_idle();
    readout(HAAR, 15, 1'b1, 1'b1, 1'b0, 1'b1);
    wait_idle();
    expect_reads(reads_before, 1 + 1 + 1 + 3 + 2 + 2, "single coefficients");

    scenario("START during a normal readout is ignored");
    set_image(0.7);
    reads_before = reads;
    readout(HAAR, 10, 1'b1, 1'b0, 1'b1, 1'b1);
    wait_step(C, 12, 1'b0);
    #100 raise_start(HAAR, 2, 1'b0, 1'b1, 1'b0, 1'b0);
    wait_step(D, 14, 1'b0);
    #20 raise_start(HAAR, 4, 1'b0, 1'b1, 1'b0, 1'b0);
    wait_idle();
    expect_reads(reads_before, 6, "readout with START while busy");

    scenario("START during a test-mode readout is ignored");
    dark();
    reads_before = reads;
    readout(HAAR, 12, 1'b1, 1'b1, 1'b1, 1'b1);
    wait_step(T2, 13, 1'b1);
    #100 raise_start(HAAR, 1, 1'b1, 1'b0, 1'b0, 1'b0);
    wait_idle();
    expect_reads(reads_before, 8, "test-mode readout with START while busy");

    scenario("EXPOSE during a normal readout drops it and resets the frame");
    set_image(0.8);
    reads_before = reads;
    resets = row_resets;
    readout(HAAR, 0, 1'b1, 1'b0, 1'b1, 1'b1);
    wait_step(B, 5, 1'b0);
    #100 expose = 1'b1;
    #1000 expose = 1'b0;
    wait_idle();
    expect_reads(reads_before, 6, "normal readout dropped by EXPOSE");
    if (row_resets == resets) fail("EXPOSE reset no pixel row");

    scenario("START while a frame reset is pending is ignored");
    reads_before = reads;
    @(negedge phi2);
    #5 expose = 1'b1;
    #500 raise_start(HAAR, 7, 1'b0, 1'b0, 1'b1, 1'b1);
    expose = 1'b0;
    wait_idle();
    expect_reads(reads_before, 0, "START during a frame reset");

    scenario("EXPOSE after START is accepted drops the readout before it begins");
    set_image(0.8);
    reads_before = reads;
    wait_slot_end();
    @(negedge phi2);
    #5 fork
      raise_start(HAAR, 4, 1'b1, 1'b0, 1'b1, 1'b1);
      begin
        #600 expose = 1'b1;
        #1000 expose = 1'b0;
      end
    join
    wait_idle();
    expect_reads(reads_before, 0, "readout queued before EXPOSE");

    scenario("EXPOSE during a test-mode readout drops it and resets the frame");
    dark();
    reads_before = reads;
    readout(HAAR, 0, 1'b1, 1'b1, 1'b1, 1'b1);
    wait_step(T1, 2, 1'b1);
    #100 expose = 1'b1;
    #1000 expose = 1'b0;
    wait_idle();
    expect_reads(reads_before, 6, "test-mode readout dropped by EXPOSE");

    scenario("EXPOSE, then one image read twice");
    @(negedge phi2);
    #5 expose = 1'b1;
    #1000 expose = 1'b0;
    wait_idle();
    set_image(0.9);
    reads_before = reads;
    resets = row_resets;
    readout(HAAR, 9, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    first_wout = last_wout;
    readout(HAAR, 9, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    expect_reads(reads_before, 2, "image read twice");
    if (row_resets != resets) fail("a pixel row was reset between the two reads of one image");
    if (last_wout != first_wout)
      fail($sformatf("second read of coefficient 9 gave %.7f V, the first %.7f V", last_wout, first_wout));

    for (int setting = 0; setting < 4; setting++) begin
      scenario($sformatf("normal readout of all sixteen Walsh patterns, gain1 %0d gain2 %0d",
                         setting / 2 == 0, setting % 2 == 0));
      set_image(0.8);
      reads_before = reads;
      readout(WALSH, 0, 1'b1, 1'b0, setting / 2 == 0, setting % 2 == 0);
      wait_idle();
      expect_reads(reads_before, 16, "normal Walsh readout");
    end

    for (int setting = 0; setting < 4; setting++) begin
      scenario($sformatf("test-mode readout of all sixteen Walsh patterns, gain1 %0d gain2 %0d, VTEST %.2f V",
                         setting / 2 == 0, setting % 2 == 0, 2.2 - 0.25 * setting));
      dark();
      vtest = 2.2 - 0.25 * setting;
      reads_before = reads;
      readout(WALSH, 0, 1'b1, 1'b1, setting / 2 == 0, setting % 2 == 0);
      wait_idle();
      expect_reads(reads_before, 32, "test-mode Walsh readout");
    end
    vtest = 1.9;

    scenario("single Walsh patterns and a partial ALL");
    set_image(0.6);
    reads_before = reads;
    readout(WALSH, 5, 1'b0, 1'b0, 1'b1, 1'b0);
    wait_idle();
    readout(WALSH, 10, 1'b0, 1'b0, 1'b0, 1'b1);
    wait_idle();
    readout(WALSH, 15, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    readout(WALSH, 12, 1'b1, 1'b0, 1'b0, 1'b0);
    wait_idle();
    dark();
    readout(WALSH, 7, 1'b0, 1'b1, 1'b1, 1'b0);
    wait_idle();
    readout(WALSH, 13, 1'b1, 1'b1, 1'b0, 1'b1);
    wait_idle();
    expect_reads(reads_before, 1 + 1 + 1 + 4 + 2 + 6, "single Walsh patterns");

    scenario("32 random loaded patterns, each read in normal and in test mode");
    negated  = 0;
    stepless = 0;
    for (int n = 0; n < 32; n++) begin
      draw_word(word);
      if (minus_rows_of(word) > 2) negated++;
      if (!has_plus_pixel(word)) stepless++;
      shift_word(word);
      set_image(0.4 + 0.02 * n);
      reads_before = reads;
      readout(LOADED, n % 16, n % 2, 1'b0, n % 4 < 2, n % 2 == 0);
      wait_idle();
      dark();
      readout(LOADED, 15 - n % 16, n % 3 == 0, 1'b1, (n + 1) % 4 < 2, n % 2 == 1);
      wait_idle();
      expect_reads(reads_before, 3, $sformatf("loaded pattern %04h", word));
      expect_flag(1'b0, $sformatf("loaded pattern %04h", word));
    end
    $display("random patterns: %0d with more than two rows of -1, %0d without a pixel of +1",
             negated, stepless);

    scenario("loaded patterns without a pixel of +1, normal and test mode");
    for (int n = 0; n < 2; n++) begin
      word = n == 0 ? '0 : word_of("-000", "++00");
      shift_word(word);
      set_image(0.7);
      reads_before = reads;
      readout(LOADED, 4, 1'b0, 1'b0, 1'b1, 1'b1);
      wait_idle();
      dark();
      readout(LOADED, 4, 1'b0, 1'b1, 1'b1, 1'b1);
      wait_idle();
      expect_reads(reads_before, 3, $sformatf("loaded pattern %04h", word));
      expect_no_step($sformatf("loaded pattern %04h", word));
    end

    scenario("loaded patterns with two, three and four rows of -1, normal and test mode");
    for (int n = 0; n < 3; n++) begin
      case (n)
        0:       word = word_of("-+-+", "+--0");
        1:       word = word_of("--+-", "+-0+");
        default: word = word_of("----", "-+0+");
      endcase
      shift_word(word);
      set_image(0.6);
      reads_before = reads;
      readout(LOADED, 0, 1'b0, 1'b0, n != 1, 1'b1);
      wait_idle();
      dark();
      readout(LOADED, 0, 1'b0, 1'b1, 1'b1, n != 2);
      wait_idle();
      expect_reads(reads_before, 3, $sformatf("loaded pattern %04h", word));
    end

    scenario("FLAG follows a row or column with both bits set, in every mode");
    set_image(0.5);
    reads_before = reads;
    shift_word(word_of("+x0-", "+-+0"));
    readout(LOADED, 0, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    expect_flag(1'b1, "row with both bits set");
    readout(HAAR, 3, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    expect_flag(1'b0, "Haar readout after a flagged pattern");
    shift_word(word_of("++-0", "0x+-"));
    dark();
    readout(LOADED, 0, 1'b0, 1'b1, 1'b0, 1'b1);
    wait_idle();
    expect_flag(1'b1, "column with both bits set, test mode");
    set_image(0.5);
    readout(WALSH, 9, 1'b0, 1'b0, 1'b1, 1'b0);
    wait_idle();
    expect_flag(1'b0, "Walsh readout after a flagged pattern");
    shift_word(word_of("x+-x", "x-+x"));
    readout(LOADED, 0, 1'b0, 1'b0, 1'b0, 1'b0);
    wait_idle();
    expect_flag(1'b1, "rows and columns with both bits set");
    shift_word(word_of("-+0+", "+0-+"));
    readout(LOADED, 0, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    expect_flag(1'b0, "loaded readout after a flagged pattern");
    expect_reads(reads_before, 1 + 1 + 2 + 1 + 1 + 1, "readouts around FLAG");

    scenario("MODE 3 refuses START and keeps FLAG and the last settings");
    shift_word(word_of("0x-+", "+-0x"));
    reads_before = reads;
    readout(LOADED, 0, 1'b0, 1'b0, 1'b1, 1'b0);
    wait_idle();
    readout(REFUSED, 5, 1'b1, 1'b1, 1'b0, 1'b1);
    wait_idle();
    expect_flag(1'b1, "START in MODE 3");
    expect_reads(reads_before, 1, "START in MODE 3");
    shift_word(word_of("++++", "++++"));
    readout(REFUSED, 0, 1'b0, 1'b0, 1'b0, 1'b0);
    wait_idle();
    expect_flag(1'b1, "second START in MODE 3");
    readout(WALSH, 6, 1'b0, 1'b0, 1'b0, 1'b0);
    wait_idle();
    expect_flag(1'b0, "Walsh readout after MODE 3");
    expect_reads(reads_before, 2, "readouts around MODE 3");

    scenario("MODE changes between STARTs, normal and test mode");
    shift_word(word_of("+-0+", "0-++"));
    set_image(0.5);
    order = {LOADED, WALSH, HAAR, WALSH, LOADED, HAAR, LOADED, WALSH, HAAR};
    reads_before = reads;
    for (int n = 0; n < 9; n++) begin
      readout(order[2*n +: 2], 6, 1'b0, n / 2 % 2, n % 4 < 2, n % 3 == 0);
      wait_idle();
    end
    expect_reads(reads_before, 5 * 1 + 4 * 2, "readouts with MODE changing");

    scenario("ALL in MODE 2 reads the loaded pattern once, as index 0");
    shift_word(word_of("0+-+", "-+0+"));
    set_image(0.6);
    reads_before = reads;
    readout(LOADED, 9, 1'b1, 1'b0, 1'b0, 1'b1);
    wait_idle();
    dark();
    readout(LOADED, 12, 1'b1, 1'b1, 1'b1, 1'b0);
    wait_idle();
    expect_reads(reads_before, 1 + 2, "ALL in MODE 2");

    scenario("shift and MODE move right after START falls and during the readout");
    set_image(0.8);
    reads_before = reads;
    shift_word(word_of("+-+0", "-++-"));
    readout(LOADED, 0, 1'b0, 1'b0, 1'b1, 1'b1);
    shift_word(word_of("0+--", "+0+-"));
    raise_start(HAAR, 3, 1'b1, 1'b0, 1'b0, 1'b0);
    wait_idle();
    readout(LOADED, 0, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    shift_word(word_of("x0+-", "+0-0"));
    readout(LOADED, 0, 1'b0, 1'b0, 1'b0, 1'b1);
    wait_step(A, 0, 1'b0);
    #100 shift_word(word_of("-++0", "+-+-"));
    raise_start(LOADED, 0, 1'b0, 1'b1, 1'b1, 1'b1);
    wait_idle();
    expect_flag(1'b1, "flagged pattern with a clean pattern shifted during its conversion");
    readout(LOADED, 0, 1'b0, 1'b0, 1'b1, 1'b0);
    wait_idle();
    expect_flag(1'b0, "clean pattern shifted during a conversion");
    expect_reads(reads_before, 4, "readouts with a shift under way");

    scenario("shift between conversions A and B of a test-mode readout");
    dark();
    reads_before = reads;
    shift_word(word_of("++-0", "+-+0"));
    readout(LOADED, 0, 1'b0, 1'b1, 1'b1, 1'b1);
    wait_step(D, 0, 1'b0);
    #100 shift_word(word_of("-0++", "0-+-"));
    wait_idle();
    readout(LOADED, 0, 1'b0, 1'b1, 1'b0, 1'b0);
    wait_step(R2, 0, 1'b0);
    #100 shift_word(word_of("+++-", "--+0"));
    wait_idle();
    readout(WALSH, 14, 1'b1, 1'b1, 1'b1, 1'b0);
    wait_step(T1, 14, 1'b1);
    #50 shift_word(word_of("0000", "++++"));
    wait_idle();
    expect_reads(reads_before, 2 + 2 + 4, "test-mode readouts with a shift under way");

    reset_during(A, HAAR, 1'b0, 1'b0, 1200);
    reset_during(B, HAAR, 1'b0, 1'b0, 1330);
    reset_during(C, HAAR, 1'b0, 1'b0, 1770);
    reset_during(D, HAAR, 1'b0, 1'b0, 1200);
    reset_during(R1, HAAR, 1'b1, 1'b0, 1330);
    reset_during(R2, HAAR, 1'b1, 1'b0, 1770);
    reset_during(T1, HAAR, 1'b1, 1'b1, 1200);
    reset_during(T2, HAAR, 1'b1, 1'b1, 1330);
    reset_during(A, HAAR, 1'b1, 1'b1, 1770);
    reset_during(D, HAAR, 1'b1, 1'b1, 1200);
    reset_during(C, WALSH, 1'b0, 1'b0, 1330);
    reset_during(T1, LOADED, 1'b1, 1'b1, 1770);
    reset_during(B, LOADED, 1'b0, 1'b0, 1200);

    scenario("RST_N clears the shift register and FLAG");
    set_image(0.6);
    reads_before = reads;
    shift_word(word_of("-x+0", "+-x+"));
    readout(LOADED, 0, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    expect_flag(1'b1, "flagged pattern before RST_N");
    shift_word(word_of("+-+-", "-+-+"));
    @(negedge phi2);
    #300 rst_n = 1'b0;
    #20 expect_flag(1'b0, "RST_N asserted");
    #1200 rst_n = 1'b1;
    wait_idle();
    readout(LOADED, 0, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    if (last_wout != last_wout || last_wout - vref > TOLERANCE || vref - last_wout > TOLERANCE)
      fail($sformatf("pattern read after RST_N gave %.6f V, not VREF", last_wout));

    // Release RST_N three bits before the end of a shift, which leaves those bits alone
    fork
      shift_word(word_of("++-+", "-+-+"));
      begin
        #500 rst_n = 1'b0;
        #300 rst_n = 1'b1;
      end
    join
    wait_idle();
    dark();
    readout(LOADED, 0, 1'b0, 1'b1, 1'b0, 1'b1);
    wait_idle();
    set_image(0.6);
    shift_word(word_of("+0-+", "-+0+"));
    readout(LOADED, 0, 1'b0, 1'b0, 1'b1, 1'b0);
    wait_idle();
    expect_reads(reads_before, 1 + 1 + 2 + 1, "readouts around RST_N");

    $display("sequencer bench: %0d reads and %0d output checks", reads, checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Stop a bench that hangs
  initial begin
    #10000000;
    fail("the bench did not finish within 10 ms of simulated time");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
