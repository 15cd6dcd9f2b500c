// Sequencer with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim hands the first port of its list to the most significant bit.
module holt_sequencer_cosim (
    input  logic [15:0] inputs,   // clk, clk_frame, rst_n, trim[5:0], st, st_neg, gain[4:0]
    output logic [18:0] outputs   // rst, az, amp, exh, exl, valid, trim_q[5:0], st_p, st_n, gain_q[4:0]
);

  holt_sequencer sequencer (
      .clk      (inputs[15]),
      .clk_frame(inputs[14]),
      .rst_n    (inputs[13]),
      .trim     (inputs[12:7]),
      .st       (inputs[6]),
      .st_neg   (inputs[5]),
      .gain     (inputs[4:0]),
      .rst      (outputs[18]),
      .az       (outputs[17]),
      .amp      (outputs[16]),
      .exh      (outputs[15]),
      .exl      (outputs[14]),
      .valid    (outputs[13]),
      .trim_q   (outputs[12:7]),
      .st_p     (outputs[6]),
      .st_n     (outputs[5]),
      .gain_q   (outputs[4:0])
  );

endmodule
