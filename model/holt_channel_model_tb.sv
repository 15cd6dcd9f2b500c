// Model records for the model bench: a fine static sweep, a full-scale sine and every trim code, behind the sequencer.
`timescale 1ns / 1ps

// The model bench writes holt_channel_model_parameters.svh with the corner's
// parameters (HOLT_MODEL_PARAMETERS), its output noise and the run's seed.
`include "holt_channel_model_parameters.svh"

module holt_channel_model_tb #(
    parameter int  WarmupFrames = 2,
    parameter int  SweepPoints  = 1001,         // -500 fF to +500 fF
    parameter int  SineFrames   = 1024,
    parameter int  SineCycles   = 31,           // prime, so every frame lands on its own phase
    parameter real FullScaleFf  = 500.0,
    parameter real NoiseUv      = `HOLT_MODEL_NOISE_UV,
    parameter int  NoiseSeed    = `HOLT_MODEL_SEED,
    parameter string RecordFile = "model_record.txt",
    parameter string TrimRecordFile = "model_trim_record.txt",
    parameter string GainRecordFile = "model_gain_record.txt"
);

  // CLOCKS AND RESET
  logic clk = 1'b0;
  logic clk_frame = 1'b0;
  logic rst_n = 1'b0;

  always #62.5 clk = ~clk;
  initial #500 forever #2000 clk_frame = ~clk_frame;
  initial #100 rst_n = 1'b1;

  // SEQUENCER
  logic rst, az, amp, exh, exl, valid;
  logic [5:0] trim = 6'd0;
  logic st = 1'b0;
  logic st_neg = 1'b0;
  logic [4:0] gain = 5'd16;
  logic [5:0] trim_q;
  logic st_p, st_n;
  logic [4:0] gain_q;

  holt_sequencer sequencer (
      .clk      (clk),
      .clk_frame(clk_frame),
      .rst_n    (rst_n),
      .trim     (trim),
      .st       (st),
      .st_neg   (st_neg),
      .gain     (gain),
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

  // MODELS
  // The sweep runs without noise, because INL is a static figure.
  real sweep_ff = 0.0;
  real sine_ff = 0.0;
  real sweep_vout, sine_vout;

  holt_channel_model #(`HOLT_MODEL_PARAMETERS, .NoiseUv(0.0)) sweep_model (
      .rst(rst), .az(az), .amp(amp), .exh(exh), .exl(exl),
      .trim_q(6'd0), .st_p(1'b0), .st_n(1'b0), .gain_q(5'd16),
      .delta_c_ff(sweep_ff), .vout(sweep_vout)
  );

  holt_channel_model #(`HOLT_MODEL_PARAMETERS, .NoiseUv(NoiseUv), .NoiseSeed(NoiseSeed)) sine_model (
      .rst(rst), .az(az), .amp(amp), .exh(exh), .exl(exl),
      .trim_q(6'd0), .st_p(1'b0), .st_n(1'b0), .gain_q(5'd16),
      .delta_c_ff(sine_ff), .vout(sine_vout)
  );

  // TRIM MODEL
  // Every code from -32 to +31 at dC = 0, code 0 at both ends of the range, then the
  // self-test of each sign at dC = 0 and at the end it moves away from. The sequencer takes
  // a setting only when two frame captures agree, so one is written every second frame,
  // and it is applied two frames after it is written.
  localparam int TrimSettings = 70;

  real trim_ff = 0.0;
  real trim_vout;

  holt_channel_model #(`HOLT_MODEL_PARAMETERS, .NoiseUv(0.0)) trim_model (
      .rst(rst), .az(az), .amp(amp), .exh(exh), .exl(exl),
      .trim_q(trim_q), .st_p(st_p), .st_n(st_n), .gain_q(gain_q),
      .delta_c_ff(trim_ff), .vout(trim_vout)
  );

  function automatic logic [8:0] setting_inputs(input int index);  // trim, st, st_neg
    if (index >= 0 && index < 64) return {6'(index - 32), 2'b00};
    case (index)
      66, 67:  return {6'd0, 2'b10};
      68, 69:  return {6'd0, 2'b11};
      default: return 9'd0;
    endcase
  endfunction

  function automatic real setting_ff(input int index);
    case (index)
      64, 67:  return -FullScaleFf;
      65, 69:  return FullScaleFf;
      default: return 0.0;
    endcase
  endfunction

  // GAIN CODES
  // After the trim record, the same model takes every gain code from 0 to 31 through the
  // sequencer, at -500 fF and then +500 fF, with the trim code at 0.
  localparam int GainCodes = 32;

  function automatic logic [4:0] gain_input(input int index);
    if (index >= 0 && index < GainCodes) return 5'(index);
    return 5'd16;
  endfunction

  // STIMULUS
  // The inputs change 500 ns after rst rises, well inside the reset phase.
  localparam int TrimFrames = 2 * TrimSettings + 2;
  localparam int GainFrames = 2 * GainCodes + 2;
  localparam int SettingFrames = TrimFrames + GainFrames;
  localparam int LongestRecord = (SweepPoints > SineFrames) ? SweepPoints : SineFrames;
  localparam int Frames = WarmupFrames + ((LongestRecord > SettingFrames) ? LongestRecord : SettingFrames);

  int frame = 0;

  function automatic real sweep_at(input int index);
    if (index < 0) return 0.0;
    if (index >= SweepPoints) return FullScaleFf;
    return -FullScaleFf + 2.0 * FullScaleFf * index / (SweepPoints - 1);
  endfunction

  function automatic real sine_at(input int index);
    if (index < 0) return 0.0;
    return FullScaleFf * $sin(6.283185307179586 * SineCycles * index / SineFrames);
  endfunction

  always @(posedge rst) begin
    #500;
    sweep_ff = sweep_at(frame - WarmupFrames);
    sine_ff  = sine_at(frame - WarmupFrames);
    if ((frame - WarmupFrames) % 2 == 0) begin
      {trim, st, st_neg} = setting_inputs((frame - WarmupFrames) / 2);
      gain = gain_input((frame - WarmupFrames - TrimFrames) / 2);
    end
    if (frame - WarmupFrames < TrimFrames)
      trim_ff = setting_ff((frame - WarmupFrames - 2) / 2);
    else
      trim_ff = ((frame - WarmupFrames - TrimFrames) % 2 == 0) ? -FullScaleFf : FullScaleFf;
  end

  // SETTLING OF THE SWEEP
  // The sweep output is traced every nanosecond from the rise of exh, and the
  // last point outside 0.5 mV (0.05 % of the full-scale step) of the sample
  // gives the frame's settling time.
  localparam real SettleToleranceV = 0.5e-3;

  real trace[$];

  always @(posedge exh) trace.delete();
  always #1 if (exh) trace.push_back(sweep_vout);

  function automatic real settle_ns(input real sample);
    for (int index = trace.size() - 1; index >= 0; index--)
      if (trace[index] > sample + SettleToleranceV || trace[index] < sample - SettleToleranceV)
        return index + 1.0;
    return 0.0;
  endfunction

  // RECORD
  int record;
  int trim_record;
  int gain_record;

  initial begin
    record = $fopen(RecordFile, "w");
    if (record == 0) begin
      $display("ERROR: cannot open %s", RecordFile);
      $finish;
    end
    $fdisplay(record, "frame sweep_ff sweep_v sweep_settle_ns sine_ff sine_v");
    trim_record = $fopen(TrimRecordFile, "w");
    if (trim_record == 0) begin
      $display("ERROR: cannot open %s", TrimRecordFile);
      $finish;
    end
    $fdisplay(trim_record, "frame code st_p st_n delta_ff vout");
    gain_record = $fopen(GainRecordFile, "w");
    if (gain_record == 0) begin
      $display("ERROR: cannot open %s", GainRecordFile);
      $finish;
    end
    $fdisplay(gain_record, "frame code delta_ff vout");
  end

  always @(negedge valid) begin
    if (frame >= WarmupFrames)
      $fdisplay(record, "%0d %.6f %.9f %.1f %.6f %.9f", frame - WarmupFrames, sweep_ff, sweep_vout,
                settle_ns(sweep_vout), sine_ff, sine_vout);
    if (frame >= WarmupFrames && frame < WarmupFrames + TrimFrames)
      $fdisplay(trim_record, "%0d %0d %0d %0d %.6f %.9f", frame - WarmupFrames, $signed(trim_q), st_p, st_n,
                trim_ff, trim_vout);
    if (frame >= WarmupFrames + TrimFrames + 2 && frame < WarmupFrames + SettingFrames)
      $fdisplay(gain_record, "%0d %0d %.6f %.9f", frame - WarmupFrames, gain_q, trim_ff, trim_vout);
    frame++;
    if (frame == Frames) begin
      $fclose(record);
      $fclose(trim_record);
      $fclose(gain_record);
      $display("frames = %0d", frame - WarmupFrames);
      $finish;
    end
  end

endmodule
