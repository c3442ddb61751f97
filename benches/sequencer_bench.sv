// Sequencer testbench around the tile model

`timescale 1ns / 1ps

module sequencer_bench;

  localparam real VREF = 1.6;
  localparam real VAPS = 1.52;
  localparam real VRST = 2.3;
  localparam real TOLERANCE = 4.0e-3;
  localparam int  PRINT_LIMIT = 40;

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

  function automatic real after_reset(input real drain);
    return drain - 0.8;
  endfunction

  // Reference steps. Each step runs from one clock rise to the next.
  localparam logic [2:0] A = 3'd0, B = 3'd1, C = 3'd2, D = 3'd3;
  localparam logic [2:0] R1 = 3'd4, R2 = 3'd5, T1 = 3'd6, T2 = 3'd7;

  typedef struct packed {
    logic [2:0] phase;
    logic [3:0] pattern;
    logic       readout;
    logic       test;
    logic       second;
    logic       frame;
    logic       first;
    logic       gain1;
    logic       gain2;
  } step_t;

  // Icarus has no queue of structs, so the plan keeps each step as a packed vector
  logic [14:0] plan [$];
  step_t       now;
  bit          held;
  logic        start_last, start_before, expose_last, expose_before;
  logic        expected_g1, expected_g2, expected_conv_b;
  logic [3:0]  expected_index;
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

  task automatic append_slot(input bit frame);
    plan.push_back(make_step(A, frame));
    plan.push_back(make_step(B, frame));
    plan.push_back(make_step(C, frame));
    plan.push_back(make_step(D, frame));
  endtask

  task automatic append_readout(input int first_pattern, input bit read_all, input bit test_mode,
                                input bit high1, input bit high2);
    step_t step;
    int    last;
    bit    opening;
    last = read_all ? 15 : first_pattern;
    opening = 1'b1;
    for (int pattern = first_pattern; pattern <= last; pattern++)
      for (int sample = 0; sample < (test_mode ? 2 : 1); sample++) begin
        step = '0;
        step.pattern = pattern;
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
        if (haar_weight(now.pattern, 0, i) == (now.phase == T1 ? 1 : -1))
          for (int j = 0; j < 4; j++)
            level[4*i+j] = after_reset(haar_weight(now.pattern, 1, j) == (now.phase == T1 ? 1 : -1)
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

      // Queue an accepted readout after the slot in progress
      if (start_seen && !busy) append_readout(coef, all, test, gain1, gain2);
    end

  // RST_N stops everything at once, and the sequencer runs again after the next PHI2 fall
  always @(negedge rst_n) begin
    if (now.phase == T1 || now.phase == T2)
      for (int k = 0; k < 16; k++) level[k] = $sqrt(-1.0);
    held = 1'b1;
    plan.delete();
    now = make_step(D, 1'b0);
    {start_last, start_before, expose_last, expose_before} = '0;
    {expected_g1, expected_g2, expected_conv_b} = '0;
    expected_index = 4'd0;
  end

  always @(negedge phi2)
    if (held && rst_n === 1'b1) held = 1'b0;

  initial begin
    held = 1'b1;
    now = make_step(D, 1'b0);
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
      row[n]    = now.readout ? haar_weight(now.pattern, 0, n) : 0;
      column[n] = now.readout ? haar_weight(now.pattern, 1, n) : 0;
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
    else where = $sformatf("pattern %0d %0s", now.pattern, readout_name(now.test, now.second));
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
  real last_wout;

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
        sum += haar_weight(now.pattern, 0, i) * haar_weight(now.pattern, 1, j)
             * (level[4*i+j] - light[4*i+j] - vaps);
    expected = vref + gain * sum;
    reads++;
    last_wout = wout;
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

  // Scenario steps
  task automatic raise_start(input int coefficient, input bit read_all, input bit test_mode,
                             input bit high1, input bit high2);
    coef  = coefficient;
    all   = read_all;
    test  = test_mode;
    gain1 = high1;
    gain2 = high2;
    start = 1'b1;
    #1000 start = 1'b0;

    // Move the inputs, which the readout must have latched
    coef  = ~coef;
    all   = ~all;
    test  = ~test;
    gain1 = ~gain1;
    gain2 = ~gain2;
  endtask

  // Raise START in the gap before a PHI1 rise
  task automatic readout(input int coefficient, input bit read_all, input bit test_mode,
                         input bit high1, input bit high2);
    @(negedge phi2);
    #5 raise_start(coefficient, read_all, test_mode, high1, high2);
  endtask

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
  task automatic reset_during(input logic [2:0] phase, input bit test_mode, input bit second,
                              input int hold_ns);
    int reads_before;
    scenario($sformatf("RST_N asserted in %s of a %0s readout, held %0d ns", phase_name(phase),
                       readout_name(test_mode, second), hold_ns));
    if (test_mode) dark();
    else set_image(0.8);
    readout(2, 1'b1, test_mode, 1'b1, 1'b1);
    wait_step(phase, 3, second);
    #200 rst_n = 1'b0;
    #(hold_ns) rst_n = 1'b1;
    wait_idle();

    // Recover with a test-mode read, which resets every pixel, then a normal one
    dark();
    reads_before = reads;
    readout(5, 1'b0, 1'b1, 1'b0, 1'b1);
    wait_idle();
    set_image(0.5);
    readout(11, 1'b0, 1'b0, 1'b1, 1'b0);
    wait_idle();
    expect_reads(reads_before, 3, "recovery after RST_N");
  endtask

  // Scenarios
  initial begin
    int  reads_before, resets;
    real first_wout;

    rst_n <= 1'b0;
    #302 rst_n = 1'b1;

    scenario("idle after reset release");
    #6000;

    for (int setting = 0; setting < 4; setting++) begin
      scenario($sformatf("normal readout of all sixteen coefficients, gain1 %0d gain2 %0d",
                         setting / 2 == 0, setting % 2 == 0));
      set_image(0.8);
      reads_before = reads;
      readout(0, 1'b1, 1'b0, setting / 2 == 0, setting % 2 == 0);
      wait_idle();
      expect_reads(reads_before, 16, "normal readout");
    end

    for (int setting = 0; setting < 4; setting++) begin
      scenario($sformatf("test-mode readout of all sixteen coefficients, gain1 %0d gain2 %0d, VTEST %.2f V",
                         setting / 2 == 0, setting % 2 == 0, 1.45 + 0.25 * setting));
      dark();
      vtest = 1.45 + 0.25 * setting;
      reads_before = reads;
      readout(0, 1'b1, 1'b1, setting / 2 == 0, setting % 2 == 0);
      wait_idle();
      expect_reads(reads_before, 32, "test-mode readout");
    end
    vtest = 1.9;

    scenario("single coefficients and a partial ALL");
    set_image(0.6);
    reads_before = reads;
    readout(0, 1'b0, 1'b0, 1'b1, 1'b0);
    wait_idle();
    readout(3, 1'b0, 1'b0, 1'b0, 1'b1);
    wait_idle();
    readout(15, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    readout(13, 1'b1, 1'b0, 1'b0, 1'b0);
    wait_idle();
    dark();
    readout(6, 1'b0, 1'b1, 1'b1, 1'b0);
    wait_idle();
    readout(15, 1'b1, 1'b1, 1'b0, 1'b1);
    wait_idle();
    expect_reads(reads_before, 1 + 1 + 1 + 3 + 2 + 2, "single coefficients");

    scenario("START during a normal readout is ignored");
    set_image(0.7);
    reads_before = reads;
    readout(10, 1'b1, 1'b0, 1'b1, 1'b1);
    wait_step(C, 12, 1'b0);
    #100 raise_start(2, 1'b0, 1'b1, 1'b0, 1'b0);
    wait_step(D, 14, 1'b0);
    #20 raise_start(4, 1'b0, 1'b1, 1'b0, 1'b0);
    wait_idle();
    expect_reads(reads_before, 6, "readout with START while busy");

    scenario("START during a test-mode readout is ignored");
    dark();
    reads_before = reads;
    readout(12, 1'b1, 1'b1, 1'b1, 1'b1);
    wait_step(T2, 13, 1'b1);
    #100 raise_start(1, 1'b1, 1'b0, 1'b0, 1'b0);
    wait_idle();
    expect_reads(reads_before, 8, "test-mode readout with START while busy");

    scenario("EXPOSE during a normal readout drops it and resets the frame");
    set_image(0.8);
    reads_before = reads;
    resets = row_resets;
    readout(0, 1'b1, 1'b0, 1'b1, 1'b1);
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
    #500 raise_start(7, 1'b0, 1'b0, 1'b1, 1'b1);
    expose = 1'b0;
    wait_idle();
    expect_reads(reads_before, 0, "START during a frame reset");

    scenario("EXPOSE after START is accepted drops the readout before it begins");
    set_image(0.8);
    reads_before = reads;
    wait_slot_end();
    @(negedge phi2);
    #5 fork
      raise_start(4, 1'b1, 1'b0, 1'b1, 1'b1);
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
    readout(0, 1'b1, 1'b1, 1'b1, 1'b1);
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
    readout(9, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    first_wout = last_wout;
    readout(9, 1'b0, 1'b0, 1'b1, 1'b1);
    wait_idle();
    expect_reads(reads_before, 2, "image read twice");
    if (row_resets != resets) fail("a pixel row was reset between the two reads of one image");
    if (last_wout != first_wout)
      fail($sformatf("second read of coefficient 9 gave %.7f V, the first %.7f V", last_wout, first_wout));

    reset_during(A, 1'b0, 1'b0, 1200);
    reset_during(B, 1'b0, 1'b0, 1330);
    reset_during(C, 1'b0, 1'b0, 1770);
    reset_during(D, 1'b0, 1'b0, 1200);
    reset_during(R1, 1'b1, 1'b0, 1330);
    reset_during(R2, 1'b1, 1'b0, 1770);
    reset_during(T1, 1'b1, 1'b1, 1200);
    reset_during(T2, 1'b1, 1'b1, 1330);
    reset_during(A, 1'b1, 1'b1, 1770);
    reset_during(D, 1'b1, 1'b1, 1200);

    $display("sequencer bench: %0d reads and %0d output checks", reads, checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Stop a bench that hangs
  initial begin
    #5000000;
    fail("the bench did not finish within 5 ms of simulated time");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
