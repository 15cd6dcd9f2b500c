`timescale 1ns / 1ps

module sequencer_reset_tb;

  // CLOCKS
  // Same plan as the sequencer bench: frame edges on falling slot-clock edges
  // at 498.5 ns + 4 us k.
  localparam real HalfSlotNs     = 62.5;
  localparam real FirstClockNs   = 61.0;
  localparam int  FrameTicks     = 64;
  localparam int  FirstFrameTick = 7;
  localparam int  Frames         = 6;

  logic clk = 1'b0;
  logic clk_frame = 1'b0;
  logic rst_n = 1'b1;
  int   tick = 0;

  initial begin
    #(FirstClockNs);
    forever begin
      clk = ~clk;
      if (tick >= FirstFrameTick && (tick - FirstFrameTick) % (FrameTicks / 2) == 0)
        clk_frame = ~clk_frame;
      tick++;
      #(HalfSlotNs);
    end
  end

  // SEQUENCER
  // The static inputs hold a known setting from the start, with a self-test,
  // a negative code and a gain code other than the reset one, so the setting
  // path is taken after each release.
  localparam logic [5:0] Trim = 6'b100101;
  localparam logic [4:0] Gain = 5'b00111;

  logic rst, az, amp, exh, exl, valid;
  logic [5:0] trim_q;
  logic st_p, st_n;
  logic [4:0] gain_q;
  logic [18:0] outputs;

  assign outputs = {rst, az, amp, exh, exl, valid, trim_q, st_p, st_n, gain_q};

  holt_sequencer sequencer (
      .clk      (clk),
      .clk_frame(clk_frame),
      .rst_n    (rst_n),
      .trim     (Trim),
      .st       (1'b1),
      .st_neg   (1'b1),
      .gain     (Gain),
      .rst      (rst),
      .az       (az),
      .amp      (amp),
      .exh      (exh),
      .exl      (exl),
      .valid    (valid),
      .trim_q   (trim_q),
      .st_p     (st_p),
      .st_n     (st_n),
      .gain_q   (gain_q)
  );

  // RESET
  // Every register starts unknown. rst_n is asserted between slot-clock
  // edges, released after two slots, and asserted again in frame 3, with the
  // frame clock high at the second release.
  bit counting = 1'b0;

  initial begin
    #30.0 rst_n = 1'b0;
    @(posedge clk) counting = 1'b1;
    #250.0 rst_n = 1'b1;
    #(3 * FrameTicks * HalfSlotNs + 2100.0) rst_n = 1'b0;
    #(FrameTicks * HalfSlotNs / 2.0 + 500.0) rst_n = 1'b1;
  end

  // UNKNOWN OUTPUTS
  // Counted in output bits, at both slot-clock edges and at every output change.
  int unknowns = 0;

  task automatic count_unknowns(input string moment);
    int found;
    found = 0;
    for (int i = 0; i < 19; i++)
      if ($isunknown(outputs[i])) found++;
    if (found > 0) begin
      unknowns += found;
      $display("UNKNOWN at %0.4f us (%s): rst az amp exh exl valid are %b, trim_q st_p st_n gain_q are %b",
               $realtime / 1000.0, moment, outputs[18:13], outputs[12:0]);
    end
  endtask

  always @(posedge clk) if (counting) count_unknowns("clock rise");
  always @(negedge clk) if (counting) count_unknowns("clock fall");
  always @(outputs) if (counting) count_unknowns("output change");

  // END
  int frame_edges = 0;

  always @(posedge clk_frame) begin
    frame_edges++;
    if (frame_edges > Frames) begin
      $display("unknowns = %0d", unknowns);
      $finish(0);
    end
  end

endmodule
