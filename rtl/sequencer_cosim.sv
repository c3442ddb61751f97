// Sequencer wrapper for ngspice d_cosim

`timescale 1ns / 1ns

// Keep one input and one output vector. Element 0 of each is the first
// node in the d_cosim port list.
module sequencer_cosim (
    input  logic [0:16] inputs,
    output logic [0:30] outputs
);

  logic [3:0] rs, rst, dsel, csa, csb, index;
  logic       sr1, sr2, g1, g2, valid, conv_b, flag;

  sequencer core (
      .phi1  (inputs[0]),
      .phi2  (inputs[1]),
      .rst_n (inputs[2]),
      .start (inputs[3]),
      .expose(inputs[4]),
      .test  (inputs[5]),
      .coef  ({inputs[9], inputs[8], inputs[7], inputs[6]}),
      .all   (inputs[10]),
      .gain1 (inputs[11]),
      .gain2 (inputs[12]),
      .mode  ({inputs[14], inputs[13]}),
      .sck   (inputs[15]),
      .sdi   (inputs[16]),
      .rs    (rs),
      .rst   (rst),
      .dsel  (dsel),
      .sr1   (sr1),
      .sr2   (sr2),
      .csa   (csa),
      .csb   (csb),
      .g1    (g1),
      .g2    (g2),
      .valid (valid),
      .index (index),
      .conv_b(conv_b),
      .flag  (flag)
  );

  // Least significant bit first, as the SPICE subcircuit lists them
  assign outputs = {rs[0], rs[1], rs[2], rs[3],
                    rst[0], rst[1], rst[2], rst[3],
                    dsel[0], dsel[1], dsel[2], dsel[3],
                    sr1, sr2,
                    csa[0], csa[1], csa[2], csa[3],
                    csb[0], csb[1], csb[2], csb[3],
                    g1, g2, valid,
                    index[0], index[1], index[2], index[3], conv_b, flag};

endmodule
