// Tile model readout run

`timescale 1ns / 1ps

module model_run;

  logic       phi1 = 1'b0, phi2 = 1'b0, rst_n, start = 1'b0, expose = 1'b0;
  logic       test = 1'b0, all = 1'b1, gain1 = 1'b1, gain2 = 1'b1;
  logic [3:0] coef = 4'd0;
  logic [1:0] mode = 2'd0;
  logic       sck = 1'b0, sdi = 1'b0, flag;
  real        vref, vaps, vrst, vtest;
  real        light [0:15];
  logic       valid, conv_b;
  logic [3:0] index;
  real        wout;
  int         patterns, reads, expected_reads;
  real        limit_ns;
  logic [15:0] word;
  bit         shift;

  tile_model tile (.*);

  // Two-phase clock
  always begin
    #50 phi1 = 1'b1;
    #440 phi1 = 1'b0;
    #60 phi2 = 1'b1;
    #440 phi2 = 1'b0;
    #10;
  end

  // Read 16 light drops, in volts, from FILE
  task automatic read_light(input string path);
    int    file, count, line_number;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_run: cannot open light file %s", path);
    count = 0;
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;

      line = tile.trimmed(line);
      if (line.len() == 0 || line[0] == "#" || line[0] == "*") continue;
      if (!tile.is_number(line))
        $fatal(1, "model_run: %s:%0d: expected one number per line, read '%s'", path, line_number, line);
      if (count == 16) $fatal(1, "model_run: %s holds more than 16 values", path);
      light[count] = line.atoreal();
      count++;
    end
    $fclose(file);
    if (count != 16) $fatal(1, "model_run: %s holds %0d values, not 16", path, count);
  endtask

  function automatic real required_volts(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model_run: +%s=VOLTS is missing", name);
    return value;
  endfunction

  // Configure from plusargs
  initial begin
    int    number;
    string path;
    for (int k = 0; k < 16; k++) light[k] = 0.0;
    vref = required_volts("vref");
    vaps = required_volts("vaps");
    vrst = required_volts("vrst");
    if ($value$plusargs("test=%d", number)) test = number != 0;
    if ($value$plusargs("coef=%d", number)) begin
      if (number < 0 || number > 15) $fatal(1, "model_run: +coef=%0d is outside 0..15", number);
      coef = 4'(number);
    end
    if ($value$plusargs("mode=%d", number)) begin
      if (number < 0 || number > 3) $fatal(1, "model_run: +mode=%0d is outside 0..3", number);
      mode = 2'(number);
    end
    shift = $value$plusargs("pattern=%h", word) != 0;
    if (mode == 2'd2 && !shift) $fatal(1, "model_run: +pattern=HHHH is missing in mode 2");
    if ($value$plusargs("gain1=%d", number)) gain1 = number != 0;
    if ($value$plusargs("gain2=%d", number)) gain2 = number != 0;
    if (!$value$plusargs("vtest=%f", vtest)) begin
      if (test) $fatal(1, "model_run: +vtest=VOLTS is missing in test mode");
      vtest = vrst;
    end
    if ($value$plusargs("light=%s", path)) begin
      if (test) $fatal(1, "model_run: +light is for normal mode, and test mode has no photocurrent");
      read_light(path);
    end
    patterns = mode == 2'd2 ? 1 : 16 - int'(coef);
    if ($value$plusargs("count=%d", number)) begin
      if (mode == 2'd2 && number != 1)
        $fatal(1, "model_run: +count=%0d in mode 2, which reads its one pattern once", number);
      if (number < 1 || number > 16 - int'(coef))
        $fatal(1, "model_run: +count=%0d reads past coefficient 15 from +coef=%0d", number, coef);
      patterns = number;
    end
    expected_reads = mode == 2'd3 ? 0 : (test ? 2 * patterns : patterns);
    limit_ns = 3050.0 + patterns * (test ? 6000.0 : 2000.0) + 2000.0;
    $display("model_run: coef %0d, %0d patterns, test %0d, gain1 %0d, gain2 %0d, vref %.4f vaps %.4f vrst %.4f vtest %.4f",
             coef, patterns, test, gain1, gain2, vref, vaps, vrst, vtest);
    if (shift) $display("model_run: mode %0d, pattern %04h", mode, word);
    else if (mode != 2'd0) $display("model_run: mode %0d, no pattern", mode);
  end

  // Assert reset with an event at time zero, because a declaration initializer makes none
  // and the sequencer releases its reset only at a PHI2 fall
  /* verilator lint_off INITIALDLY */
  initial rst_n <= 1'b0;
  /* verilator lint_on INITIALDLY */

  // Release reset, shift the pattern in and start the readout
  initial begin
    #302 rst_n = 1'b1;
    #48;
    if (shift)
      for (int k = 15; k >= 0; k--) begin
        sdi = word[k];
        #5 sck = 1'b1;
        #5 sck = 1'b0;
        #10;
      end
    else
      #320;
    #330 start = 1'b1;
    #1000 start = 1'b0;
  end

  // Print every read at the fall of VALID
  initial reads = 0;

  always @(posedge valid) if (valid === 1'b1) begin
    @(negedge valid);
    $display("read index=%0d conv_b=%0d wout_v=%.7f", index, conv_b, wout);
    reads++;
    if (reads == expected_reads) begin
      $display("model_run: flag %0d", flag);
      $finish(0);
    end
  end

  // Stop a run that does not finish. Mode 3 refuses the START, so it must end with no read.
  initial begin
    #1;
    /* verilator lint_off ZERODLY */
    #(limit_ns - 1.0);
    /* verilator lint_on ZERODLY */
    if (expected_reads == 0 && reads == 0) begin
      $display("model_run: no read, START refused in mode %0d", mode);
      $finish(0);
    end else begin
      $fatal(1, "model_run: %0d of %0d reads after %.0f ns", reads, expected_reads, limit_ns);
    end
  end

endmodule
