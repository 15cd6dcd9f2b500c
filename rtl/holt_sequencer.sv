// Non-overlapping CDS phase sequencer of the HOLT channel.
`timescale 1ns / 1ps

module holt_sequencer (
    input  logic clk,        // 8 MHz slot clock
    input  logic clk_frame,  // 250 kHz frame clock, same source as clk
    input  logic rst_n,      // asynchronous, active low
    input  logic [5:0] trim, // offset trim code, two's complement, static
    input  logic st,         // self-test on, static
    input  logic st_neg,     // self-test lowers vout, static
    input  logic [4:0] gain, // gain trim code, 16 untrimmed, static
    output logic rst,        // integrator reset
    output logic az,         // gain-stage autozero
    output logic amp,        // gain-stage amplify
    output logic exh,        // plates excited
    output logic exl,        // plates at rest
    output logic valid,      // output valid, sampled on its fall
    output logic [5:0] trim_q,  // trim code applied to the analog side
    output logic st_p,       // self-test capacitor on refp, raises vout
    output logic st_n,       // self-test capacitor on refn, lowers vout
    output logic [4:0] gain_q   // gain code applied to the analog side
);

  // SLOT TABLE
  // A phase is high in the slots from its rise up to its fall.
  localparam int unsigned AzRise    = 1;
  localparam int unsigned AzFall    = 13;
  localparam int unsigned RstRise   = 1;
  localparam int unsigned RstFall   = 12;
  localparam int unsigned ExlRise   = 3;
  localparam int unsigned ExlFall   = 14;
  localparam int unsigned AmpRise   = 14;
  localparam int unsigned ExhRise   = 15;
  localparam int unsigned ExhFall   = 2;
  localparam int unsigned ValidRise = 30;
  localparam int unsigned ValidFall = 31;
  localparam int unsigned ApplySlot = 4;   // rst high and the plates at rest
  localparam int unsigned TestSlot  = 5;   // self-test select after a sign change

  // RESET SYNCHRONISER
  // Assertion is asynchronous, release follows two slot-clock edges.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // FRAME CLOCK SYNCHRONISER
  logic [2:0] frame_sync;
  logic       frame_start;

  // Reset to ones, so a frame clock that is already high at release waits for
  // its next rising edge instead of starting a frame mid-period.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) frame_sync <= 3'b111;
    else          frame_sync <= {frame_sync[1:0], clk_frame};
  end

  assign frame_start = frame_sync[1] & ~frame_sync[2];

  // SLOT COUNTER
  // After reset the counter waits for a frame edge, so the first frame is whole.
  // Until the first excitation slot, rst is held through slot 0 and exh stays
  // low, because slot 0 of a running frame has rst low and exh high.
  logic       running;
  logic       primed;
  logic [4:0] slot;
  logic [4:0] slot_next;

  assign slot_next = frame_start ? 5'd0 : slot + 5'd1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      running <= 1'b0;
      primed  <= 1'b0;
      slot    <= 5'd0;
    end else if (running || frame_start) begin
      running <= 1'b1;
      slot    <= slot_next;
      if (slot_next == 5'(ExhRise)) primed <= 1'b1;
    end
  end

  // PHASE REGISTERS
  // Every phase is a register output decoded from the next slot, so all edges
  // fall on slot boundaries and non-overlap comes from whole slots.
  logic start_or_run;

  assign start_or_run = running || frame_start;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rst   <= 1'b1;
      az    <= 1'b0;
      amp   <= 1'b0;
      exh   <= 1'b0;
      exl   <= 1'b0;
      valid <= 1'b0;
    end else if (start_or_run) begin
      rst   <= (slot_next >= 5'(RstRise) && slot_next < 5'(RstFall)) || (slot_next == 5'd0 && !primed);
      az    <= slot_next >= 5'(AzRise) && slot_next < 5'(AzFall);
      exl   <= slot_next >= 5'(ExlRise) && slot_next < 5'(ExlFall);
      amp   <= slot_next >= 5'(AmpRise);
      exh   <= slot_next >= 5'(ExhRise) || (slot_next < 5'(ExhFall) && primed);
      valid <= slot_next >= 5'(ValidRise) && slot_next < 5'(ValidFall);
    end
  end

  // TRIM, SELF-TEST AND GAIN
  // The static inputs pass a two-stage synchroniser and are sampled at every
  // frame start. A setting is taken only when two successive samples agree,
  // so a bus caught in the middle of a write is never applied, and it reaches
  // the analog side in ApplySlot, so each step of a capacitor's bottom plate
  // goes through the closed reset switch and the autozeroed gain stage.
  // Reset leaves the gain at code 16, the untrimmed ratio.
  localparam logic [12:0] SettingReset = {5'd16, 8'd0};

  logic [12:0] setting_meta;
  logic [12:0] setting_sync;
  logic [12:0] setting_sample;
  logic [12:0] setting_agreed;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      setting_meta   <= SettingReset;
      setting_sync   <= SettingReset;
      setting_sample <= SettingReset;
      setting_agreed <= SettingReset;
    end else begin
      setting_meta <= {gain, trim, st, st_neg};
      setting_sync <= setting_meta;
      if (frame_start) begin
        setting_sample <= setting_sync;
        if (setting_sync == setting_sample) setting_agreed <= setting_sync;
      end
    end
  end

  // The self-test capacitor must never see refp and refn at once, so a sign
  // change opens the old select in ApplySlot and closes the new one a slot
  // later. Both slots lie inside rst and exl.
  logic test_up;
  logic test_down;

  assign test_up   = setting_agreed[1] & ~setting_agreed[0];
  assign test_down = setting_agreed[1] & setting_agreed[0];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim_q <= 6'd0;
      st_p   <= 1'b0;
      st_n   <= 1'b0;
      gain_q <= SettingReset[12:8];
    end else if (start_or_run && (slot_next == 5'(ApplySlot) || slot_next == 5'(TestSlot))) begin
      if (slot_next == 5'(ApplySlot)) begin
        trim_q <= setting_agreed[7:2];
        gain_q <= setting_agreed[12:8];
      end
      st_p <= test_up & ~st_n;
      st_n <= test_down & ~st_p;
    end
  end

endmodule
