// Sequencer with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim hands the first port of its list to the most significant bit.
module holt_sequencer_cosim (
    input  logic [2:0] inputs,   // clk, clk_frame, rst_n
    output logic [5:0] outputs   // rst, az, amp, exh, exl, valid
);

  holt_sequencer sequencer (
      .clk      (inputs[2]),
      .clk_frame(inputs[1]),
      .rst_n    (inputs[0]),
      .rst      (outputs[5]),
      .az       (outputs[4]),
      .amp      (outputs[3]),
      .exh      (outputs[2]),
      .exl      (outputs[1]),
      .valid    (outputs[0])
  );

endmodule
