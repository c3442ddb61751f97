// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset;

  localparam int PERIODS_AFTER_RELEASE = 8;

  // Reset is asserted by the declaration, which gives the sequencer no edge on RST_N
  logic       phi1 = 1'b0, phi2 = 1'b0, rst_n = 1'bx;
  logic       start = 1'b0, expose = 1'b0, test = 1'b1, all = 1'b1, gain1 = 1'b0, gain2 = 1'b1;
  logic [3:0] coef = 4'd5;
  logic [1:0] mode = 2'd0;
  logic       sck = 1'b0, sdi = 1'b0, flag;
  logic [3:0] rs, rst, dsel, csa, csb, index;
  logic       sr1, sr2, g1, g2, valid, conv_b;

  sequencer dut (.*);

  // Two-phase clock
  always begin
    #50 phi1 = 1'b1;
    #440 phi1 = 1'b0;
    #60 phi2 = 1'b1;
    #440 phi2 = 1'b0;
    #10;
  end

  // Output bits in one vector, named for the report
  logic [30:0] outputs;
  assign outputs = {flag, rs, rst, dsel, sr1, sr2, csa, csb, g1, g2, valid, index, conv_b};

  function automatic string bit_name(input int n);
    if (n == 30) return "flag";
    if (n >= 26) return $sformatf("rs[%0d]", n - 26);
    if (n >= 22) return $sformatf("rst[%0d]", n - 22);
    if (n >= 18) return $sformatf("dsel[%0d]", n - 18);
    if (n == 17) return "sr1";
    if (n == 16) return "sr2";
    if (n >= 12) return $sformatf("csa[%0d]", n - 12);
    if (n >= 8) return $sformatf("csb[%0d]", n - 8);
    if (n == 7) return "g1";
    if (n == 6) return "g2";
    if (n == 5) return "valid";
    if (n >= 1) return $sformatf("index[%0d]", n - 1);
    return "conv_b";
  endfunction

  // Count each output bit once, at the first check that finds it unknown
  logic [30:0] found = '0;
  int          unknown_outputs = 0;
  int          checks = 0;
  bit          checking = 1'b0;

  task automatic check_outputs();
    if (!checking) return;
    checks++;
    for (int n = 0; n < 31; n++)
      if ($isunknown(outputs[n]) && !found[n]) begin
        found[n] = 1'b1;
        unknown_outputs++;
        $display("unknown: %0s is %b at %.0f ns (rst_n %b)", bit_name(n), outputs[n], $realtime, rst_n);
      end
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

  task automatic run_periods(input int periods);
    repeat (periods) @(negedge phi2);
  endtask

  // Shift a pattern word in on SDI, bit 15 first
  task automatic shift_word(input logic [15:0] word);
    for (int n = 15; n >= 0; n--) begin
      sdi = word[n];
      #30 sck = 1'b1;
      #30 sck = 1'b0;
    end
  endtask

  task automatic pulse_start();
    #5 start = 1'b1;
    #1000 start = 1'b0;
  endtask

  initial begin
    // Assert reset at power-up with an edge, as the pin's level acts on the chip, and hold it
    // past the first PHI2 fall. A reset set by declaration makes no event in Icarus.
    #1 rst_n = 1'b0;
    $display("reset: RST_N asserted at %.0f ns", $realtime);
    #1 checking = 1'b1;
    $display("reset: checking from %.0f ns with RST_N still asserted", $realtime);
    @(negedge phi2);
    run_periods(1);
    #312 rst_n = 1'b1;
    $display("reset: RST_N released at %.0f ns", $realtime);
    run_periods(PERIODS_AFTER_RELEASE);

    // Read the loaded pattern in test mode before any word is shifted
    mode = 2'd2;
    pulse_start();
    $display("reset: test-mode readout of the loaded pattern, none shifted, at %.0f ns", $realtime);
    mode = 2'd0;
    run_periods(16);

    // Start a test-mode readout and reset in the middle of it
    #5 start = 1'b1;
    #1000 start = 1'b0;
    run_periods(9);
    #240 rst_n = 1'b0;
    $display("reset: RST_N asserted again at %.0f ns, during a test-mode readout", $realtime);
    #1700 rst_n = 1'b1;
    $display("reset: RST_N released at %.0f ns", $realtime);
    run_periods(PERIODS_AFTER_RELEASE);

    // Reset once more while VALID is high
    #5 start = 1'b1;
    #1000 start = 1'b0;
    @(posedge valid);
    #200 rst_n = 1'b0;
    $display("reset: RST_N asserted again at %.0f ns, with VALID high", $realtime);
    #900 rst_n = 1'b1;
    $display("reset: RST_N released at %.0f ns", $realtime);
    run_periods(PERIODS_AFTER_RELEASE);

    // Reset halfway through a shift, with a word whose row 1 has both bits set
    shift_word(16'h2f9c);
    mode = 2'd2;
    pulse_start();
    run_periods(16);
    fork
      shift_word(16'h6ac3);
      begin
        #400 rst_n = 1'b0;
        $display("reset: RST_N asserted again at %.0f ns, during a shift, with FLAG %b", $realtime,
                 flag);
        #300 rst_n = 1'b1;
        $display("reset: RST_N released at %.0f ns, before the shift ends", $realtime);
      end
    join
    run_periods(PERIODS_AFTER_RELEASE);

    // Read the half-shifted word, then a Walsh pattern
    pulse_start();
    run_periods(16);
    mode = 2'd1;
    coef = 4'd14;
    pulse_start();
    run_periods(24);

    $display("reset: %0d checks of 31 output bits", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // Stop a test that hangs
  initial begin
    #200000;
    $fatal(1, "reset: the test did not finish within 200 us");
  end

endmodule
