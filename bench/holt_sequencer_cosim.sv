// Sequencer with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim hands the first port of its list to the most significant bit.
module holt_sequencer_cosim (
    input  logic [10:0] inputs,   // clk, clk_frame, rst_n, trim[5:0], st, st_neg
    output logic [13:0] outputs   // rst, az, amp, exh, exl, valid, trim_q[5:0], st_p, st_n
);

  holt_sequencer sequencer (
      .clk      (inputs[10]),
      .clk_frame(inputs[9]),
      .rst_n    (inputs[8]),
      .trim     (inputs[7:2]),
      .st       (inputs[1]),
      .st_neg   (inputs[0]),
      .rst      (outputs[13]),
      .az       (outputs[12]),
      .amp      (outputs[11]),
      .exh      (outputs[10]),
      .exl      (outputs[9]),
      .valid    (outputs[8]),
      .trim_q   (outputs[7:2]),
      .st_p     (outputs[1]),
      .st_n     (outputs[0])
  );

endmodule
