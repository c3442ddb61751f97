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
    string line, text;
    real   number;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_run: cannot open light file %s", path);
    count = 0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "*" || line[0] == "\n") continue;
      if ($sscanf(line, "%f%s", number, text) != 1)
        $fatal(1, "model_run: %s:%0d: expected one number per line, read '%s'", path, line_number, line);
      if (count == 16) $fatal(1, "model_run: %s holds more than 16 values", path);
      light[count] = number;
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
      coef = number;
    end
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
    patterns = 16 - coef;
    if ($value$plusargs("count=%d", number)) begin
      if (number < 1 || number > 16 - coef)
        $fatal(1, "model_run: +count=%0d reads past coefficient 15 from +coef=%0d", number, coef);
      patterns = number;
    end
    expected_reads = test ? 2 * patterns : patterns;
    limit_ns = 3050.0 + patterns * (test ? 6000.0 : 2000.0) + 2000.0;
    $display("model_run: coef %0d, %0d patterns, test %0d, gain1 %0d, gain2 %0d, vref %.4f vaps %.4f vrst %.4f vtest %.4f",
             coef, patterns, test, gain1, gain2, vref, vaps, vrst, vtest);
  end

  // Assert reset with an event at time zero, because a declaration initializer makes none
  // and the sequencer releases its reset only at a PHI2 fall
  initial rst_n <= 1'b0;

  // Release reset and start the readout
  initial begin
    #302 rst_n = 1'b1;
    #698 start = 1'b1;
    #1000 start = 1'b0;
  end

  // Print every read at the fall of VALID
  initial reads = 0;

  always @(posedge valid) if (valid === 1'b1) begin
    @(negedge valid);
    $display("read index=%0d conv_b=%0d wout_v=%.7f", index, conv_b, wout);
    reads++;
    if (reads == expected_reads) $finish(0);
  end

  // Stop a run that does not finish
  initial begin
    #1;
    #(limit_ns - 1.0);
    $fatal(1, "model_run: %0d of %0d reads after %.0f ns", reads, expected_reads, limit_ns);
  end

endmodule
