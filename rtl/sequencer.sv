// fourhaar sequencer

`timescale 1ns / 1ns

module sequencer (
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
    output logic [3:0] rs,
    output logic [3:0] rst,
    output logic [3:0] dsel,
    output logic       sr1,
    output logic       sr2,
    output logic [3:0] csa,
    output logic [3:0] csb,
    output logic       g1,
    output logic       g2,
    output logic       valid,
    output logic [3:0] index,
    output logic       conv_b,
    output logic       flag
);

  // Conversion phases A to D, Gray coded among themselves, and the test-mode resets (R before
  // conversion A, T before B)
  localparam logic [2:0] PHASE_A  = 3'b000;
  localparam logic [2:0] PHASE_B  = 3'b001;
  localparam logic [2:0] PHASE_C  = 3'b011;
  localparam logic [2:0] PHASE_D  = 3'b010;
  localparam logic [2:0] PHASE_R1 = 3'b100;
  localparam logic [2:0] PHASE_R2 = 3'b101;
  localparam logic [2:0] PHASE_T1 = 3'b111;
  localparam logic [2:0] PHASE_T2 = 3'b110;

  // Weight codes
  localparam logic [1:0] Z = 2'b00;
  localparam logic [1:0] P = 2'b01;
  localparam logic [1:0] M = 2'b10;

  // Readout modes
  localparam logic [1:0] MODE_HAAR   = 2'd0;
  localparam logic [1:0] MODE_WALSH  = 2'd1;
  localparam logic [1:0] MODE_LOADED = 2'd2;

  // Haar patterns, rows 3..0 then columns 3..0
  function automatic logic [15:0] haar(input logic [3:0] pattern);
    case (pattern)
      4'd0:    haar = {P, P, P, P, P, P, P, P};
      4'd1:    haar = {P, P, P, P, M, M, P, P};
      4'd2:    haar = {M, M, P, P, P, P, P, P};
      4'd3:    haar = {M, M, P, P, M, M, P, P};
      4'd4:    haar = {Z, Z, M, P, Z, Z, P, P};
      4'd5:    haar = {Z, Z, P, P, Z, Z, M, P};
      4'd6:    haar = {Z, Z, M, P, Z, Z, M, P};
      4'd7:    haar = {Z, Z, M, P, P, P, Z, Z};
      4'd8:    haar = {Z, Z, P, P, M, P, Z, Z};
      4'd9:    haar = {Z, Z, M, P, M, P, Z, Z};
      4'd10:   haar = {M, P, Z, Z, Z, Z, P, P};
      4'd11:   haar = {P, P, Z, Z, Z, Z, M, P};
      4'd12:   haar = {M, P, Z, Z, Z, Z, M, P};
      4'd13:   haar = {M, P, Z, Z, P, P, Z, Z};
      4'd14:   haar = {P, P, Z, Z, M, P, Z, Z};
      default: haar = {M, P, Z, Z, M, P, Z, Z};
    endcase
  endfunction

  // Walsh sequences in sequency order, elements 3..0
  function automatic logic [7:0] walsh_sequence(input logic [1:0] sequency);
    case (sequency)
      2'd0:    walsh_sequence = {P, P, P, P};
      2'd1:    walsh_sequence = {M, M, P, P};
      2'd2:    walsh_sequence = {P, M, M, P};
      default: walsh_sequence = {M, P, M, P};
    endcase
  endfunction

  // Walsh pattern 4p + q: rows follow w_p and columns w_q
  function automatic logic [15:0] walsh(input logic [3:0] pattern);
    logic [1:0] row_sequency, column_sequency;
    {row_sequency, column_sequency} = pattern;
    walsh = {walsh_sequence(row_sequency), walsh_sequence(column_sequency)};
  endfunction

  // Loaded pattern from its masks {row plus, row minus, column plus, column minus}. A row or
  // column with both bits set reads as weight 0.
  function automatic logic [15:0] loaded(input logic [15:0] masks);
    for (int k = 0; k < 4; k++) begin
      loaded[8+2*k +: 2] = {masks[8+k] & ~masks[12+k], masks[12+k] & ~masks[8+k]};
      loaded[2*k +: 2]   = {masks[k] & ~masks[4+k], masks[4+k] & ~masks[k]};
    end
  endfunction

  // Swap +1 and -1 everywhere, which leaves the product of row and column weights unchanged
  function automatic logic [15:0] negated(input logic [15:0] codes);
    for (int k = 0; k < 8; k++) negated[2*k +: 2] = {codes[2*k], codes[2*k+1]};
  endfunction

  function automatic int minus_rows(input logic [15:0] codes);
    minus_rows = 0;
    for (int k = 0; k < 4; k++)
      if (codes[8+2*k +: 2] == M) minus_rows++;
  endfunction

  // Weights of a pattern in the latched mode
  function automatic logic [15:0] weights(input logic [1:0] which, input logic [3:0] pattern,
                                           input logic [15:0] loaded_codes);
    case (which)
      MODE_HAAR:  weights = haar(pattern);
      MODE_WALSH: weights = walsh(pattern);
      default:    weights = loaded_codes;
    endcase
  endfunction

  logic        ck, run_n;
  logic [2:0]  phase;
  logic        second;
  logic [3:0]  rst_frame;
  logic [3:0]  row_plus, row_minus, column_plus, column_minus;
  logic        start_sync, start_prev, expose_sync, expose_prev;
  logic        reset_pending, resetting, request, active;
  logic [3:0]  pattern, coef_latched;
  logic        all_latched, test_latched, gain1_latched, gain2_latched;
  logic [15:0] current;
  logic [1:0]  mode_latched;
  logic [15:0] masks, loaded_latched, loaded_next;

  logic        start_rise, expose_rise, busy, frame_reset, accept;
  logic        next_active, next_test, to_signal;
  logic [3:0]  next_pattern;
  logic [15:0] next_weights;

  assign ck = phi1 | phi2;

  // Detect control edges
  assign start_rise  = start_sync & ~start_prev;
  assign expose_rise = expose_sync & ~expose_prev;
  assign frame_reset = reset_pending | expose_rise;
  assign busy        = frame_reset | resetting | request | active;
  assign accept      = start_rise & ~busy & (mode != 2'd3);

  // Shift the loaded pattern in on SCK, first bit into the row plus mask's bit 3
  always_ff @(posedge sck or negedge rst_n)
    if (!rst_n) masks <= '0;
    else masks <= {masks[14:0], sdi};

  // Keep at most two rows of weight -1 by negating the pattern, so that no column stage swings
  // past its budgeted output range
  always_comb begin
    loaded_next = loaded(masks);
    if (minus_rows(loaded_next) > 2) loaded_next = negated(loaded_next);
  end

  // Choose the conversion that begins after D. A test pattern goes from its reset sample
  // to its signal sample, and ALL reads from COEF through 15.
  always_comb begin
    next_active  = 1'b0;
    next_pattern = pattern;
    to_signal    = 1'b0;
    if (frame_reset || resetting) begin
      next_active = 1'b0;
    end else if (active && test_latched && !second) begin
      next_active = 1'b1;
      to_signal   = 1'b1;
    end else if (request) begin
      next_active  = 1'b1;
      next_pattern = coef_latched;
    end else if (active && all_latched && pattern != 4'd15) begin
      next_active  = 1'b1;
      next_pattern = pattern + 4'd1;
    end
    next_test    = next_active && !to_signal && test_latched;
    next_weights = next_active ? weights(mode_latched, next_pattern, loaded_latched) : '0;
  end

  // Rows and columns of the current pattern by weight
  always_comb
    for (int k = 0; k < 4; k++) begin
      row_plus[k]     = current[8+2*k +: 2] == P;
      row_minus[k]    = current[8+2*k +: 2] == M;
      column_plus[k]  = current[2*k +: 2] == P;
      column_minus[k] = current[2*k +: 2] == M;
    end

  // Release the reset at a phi2 fall. The phase sits in D during reset, and the first
  // clock edge after the release is then a phi1 rise, wherever rst_n itself rises.
  always_ff @(negedge phi2 or negedge rst_n)
    if (!rst_n) run_n <= 1'b0;
    else run_n <= 1'b1;

  always_ff @(posedge ck or negedge run_n) begin
    if (!run_n) begin
      phase         <= PHASE_D;
      second        <= 1'b0;
      start_sync    <= 1'b0;
      start_prev    <= 1'b0;
      expose_sync   <= 1'b0;
      expose_prev   <= 1'b0;
      reset_pending <= 1'b0;
      resetting     <= 1'b0;
      request       <= 1'b0;
      active        <= 1'b0;
      pattern       <= 4'd0;
      current       <= '0;
      coef_latched  <= 4'd0;
      all_latched   <= 1'b0;
      mode_latched  <= MODE_HAAR;
      loaded_latched <= '0;
      flag          <= 1'b0;
      test_latched  <= 1'b0;
      gain1_latched <= 1'b1;
      gain2_latched <= 1'b1;
      rs            <= 4'b1111;
      rst_frame     <= 4'b0000;
      dsel          <= 4'b0000;
      g1            <= 1'b0;
      g2            <= 1'b0;
      index         <= 4'd0;
      conv_b        <= 1'b0;
    end else begin
      // Advance the phase
      case (phase)
        PHASE_A:  phase <= PHASE_B;
        PHASE_B:  phase <= PHASE_C;
        PHASE_C:  phase <= PHASE_D;
        PHASE_R1: phase <= PHASE_R2;
        PHASE_T1: phase <= PHASE_T2;
        PHASE_D:  phase <= next_test ? PHASE_R1 : (to_signal ? PHASE_T1 : PHASE_A);
        default:  phase <= PHASE_A;
      endcase

      // Sample the controls
      start_sync  <= start;
      start_prev  <= start_sync;
      expose_sync <= expose;
      expose_prev <= expose_sync;

      // Latch the readout settings. The loaded pattern reads once, as index 0.
      if (accept) begin
        request        <= 1'b1;
        mode_latched   <= mode;
        loaded_latched <= loaded_next;
        flag           <= mode == MODE_LOADED
                          && ((masks[15:12] & masks[11:8]) != '0 || (masks[7:4] & masks[3:0]) != '0);
        all_latched    <= all && mode != MODE_LOADED;
        coef_latched   <= mode == MODE_LOADED ? 4'd0 : coef;
        test_latched   <= test;
        gain1_latched  <= gain1;
        gain2_latched  <= gain2;
      end

      // Queue a frame reset, which drops a readout in progress
      if (expose_rise) begin
        reset_pending <= 1'b1;
        request       <= 1'b0;
      end

      // Load the next pattern, row states, frame reset and gain on leaving D. A test
      // pattern puts every plate on its follower (RS low) during its global reset, and
      // parks every plate at VAPS while its +1 pixels take VTEST.
      if (phase == PHASE_D) begin
        active  <= next_active;
        pattern <= next_pattern;
        current <= next_weights;
        second  <= to_signal;
        if (next_test)
          rs <= 4'b0000;
        else if (to_signal)
          rs <= 4'b1111;
        else
          for (int i = 0; i < 4; i++) rs[i] <= next_weights[8+2*i +: 2] != P;
        if (frame_reset) begin
          reset_pending <= 1'b0;
          resetting     <= 1'b1;
          rst_frame     <= 4'b1111;
        end else if (resetting) begin
          resetting <= 1'b0;
          rst_frame <= 4'b0000;
        end else if (request) begin
          request <= 1'b0;
          g1      <= ~gain1_latched;
          g2      <= ~gain2_latched;
        end
      end

      // Take the sample states after a test-mode reset
      if (phase == PHASE_R2 || phase == PHASE_T2)
        for (int i = 0; i < 4; i++) rs[i] <= current[8+2*i +: 2] != P;

      // Hold VTEST on the +1 columns, then on the -1 columns, and VRST on every other drain
      if (phase == PHASE_D && to_signal)
        dsel <= column_plus;
      else if (phase == PHASE_T1)
        dsel <= column_minus;
      else
        dsel <= 4'b0000;

      // Move the rows to their hold states on entering B
      if (phase == PHASE_A)
        for (int i = 0; i < 4; i++) rs[i] <= current[8+2*i +: 2] != M;

      // Publish the index and the sample on entering D
      if (phase == PHASE_C && active) begin
        index  <= pattern;
        conv_b <= second;
      end
    end
  end

  // Gate every switch with the level of its own phase clock. Each stage sits in reset during
  // the test-mode resets, and a reset gate opens at its own phase's fall, one clock gap
  // before its drain select moves.
  logic phase_r1, phase_r2, phase_t1, phase_t2;
  assign phase_r1 = phase == PHASE_R1;
  assign phase_r2 = phase == PHASE_R2;
  assign phase_t1 = phase == PHASE_T1;
  assign phase_t2 = phase == PHASE_T2;

  always_comb begin
    sr1 = ((phase == PHASE_A) | phase_r1 | phase_t1) & phi1;
    sr2 = ((phase == PHASE_A) | (phase == PHASE_C) | phase_r1 | phase_t1) & phi1;
    for (int j = 0; j < 4; j++) begin
      csa[j] = ((phase == PHASE_C) & (current[2*j +: 2] == P) & phi1)
             | ((phase == PHASE_D) & (current[2*j +: 2] == M) & phi2);
      csb[j] = (((phase == PHASE_A) | phase_r1 | phase_t1) & phi1)
             | (((phase == PHASE_B) | phase_r2 | phase_t2) & phi2)
             | ((phase == PHASE_C) & (current[2*j +: 2] != P) & phi1)
             | ((phase == PHASE_D) & (current[2*j +: 2] != M) & phi2);
    end
    for (int i = 0; i < 4; i++)
      rst[i] = rst_frame[i]
             | (phase_r1 & phi1)
             | (phase_t1 & row_plus[i] & phi1)
             | (phase_t2 & row_minus[i] & phi2);
    valid = (phase == PHASE_D) & phi2 & active;
  end

endmodule
