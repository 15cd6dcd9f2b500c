// Real-number model of the HOLT channel, following the charge from phase edge to phase edge.
`timescale 1ns / 1ps

module holt_channel_model #(
    // INTEGRATOR
    parameter real ExcitationV        = 1.65,      // plate step, vex
    parameter real FeedbackPf         = 6.6,       // Cfb, outn to inp, with the OTA's finite gain
    parameter real IntegratorResetV   = 0.0,       // differential output held in reset
    parameter real IntegratorReleaseV = 5.5e-6,    // step when the reset switch opens
    parameter real IntegratorResidueV = 0.0,       // step with the plates at dC = 0
    parameter real IntegratorSquareV  = 1.5e-6,    // bend of the charge transfer, see below
    parameter real IntegratorCubeV    = 3.5e-6,
    parameter real IntegratorFourthV  = 1.5e-6,
    parameter real IntegratorTauNs    = 16.5,

    // TRIM AND SELF-TEST
    // Each weight is the sensor imbalance that moves as much charge, in fF.
    parameter real TrimBit0Ff         = 2.0,
    parameter real TrimBit1Ff         = 4.0,
    parameter real TrimBit2Ff         = 8.0,
    parameter real TrimBit3Ff         = 16.0,
    parameter real TrimBit4Ff         = 32.0,
    parameter real TrimBit5Ff         = -64.0,     // sign bit, on refn
    parameter real SelfTestPlusFf     = 250.0,     // on refp
    parameter real SelfTestMinusFf    = -250.0,    // on refn

    // GAIN STAGE
    // The inverse loop gain is a quadratic in the swing s = vout - vcm.
    parameter real StageRatio         = 2.0,       // C1 / C2 at gain code 16

    // GAIN TRIM
    // C1 at gain code 0 and the weight of each bit, as shares of C1 at code 16.
    parameter real GainFixedShare     = 0.875,
    parameter real GainBit0Share      = 0.0078125,
    parameter real GainBit1Share      = 0.015625,
    parameter real GainBit2Share      = 0.03125,
    parameter real GainBit3Share      = 0.0625,
    parameter real GainBit4Share      = 0.125,

    parameter real InverseLoopGain    = 3.27e-4,   // 1/T at s = 0
    parameter real InverseLoopSlope   = -1.36e-5,  // per V of s
    parameter real InverseLoopCurve   = 3.94e-5,   // per V^2 of s
    parameter real AutozeroOffsetV    = 2.9e-6,    // vout - vcm in autozero
    parameter real StageOffsetV       = 5.15e-4,   // vout - vcm at dC = 0 in amplify
    parameter real StageTauNs         = 93.3,
    parameter real SlewVPerUs         = 12.0,
    parameter real ClipLowV           = 0.0,
    parameter real ClipHighV          = 3.292,
    parameter real CommonModeV        = 1.5,

    // NOISE AND TIME STEP
    parameter real NoiseUv            = 234.7,     // output rms of one frame
    parameter int  NoiseSeed          = 1,
    parameter real StepNs             = 1.0
) (
    input  logic rst, az, amp, exh, exl,   // phases from holt_sequencer, high = switch closed / plates excited
    input  logic [5:0] trim_q,             // trim code from holt_sequencer
    input  logic st_p, st_n,               // self-test toward higher and lower vout
    input  logic [4:0] gain_q,             // gain code from holt_sequencer
    input  real  delta_c_ff,               // sensor imbalance in fF, changed only while rst is high
    output real  vout                      // channel output in V, valid at any time it is read
);

  // CHARGE GAIN
  // Q = 2 VEX dC enters inp, whose whole feedback capacitor comes from outn, and
  // the input common mode is held, so Vod = 2 Q / Cfb.
  localparam real ChargeGainVPerFf = 4.0 * ExcitationV / (FeedbackPf * 1.0e3);

  localparam real FullScaleFf = 500.0;

  localparam real IntegratorFactor = 1.0 - $exp(-StepNs / IntegratorTauNs);
  localparam real StageFactor      = 1.0 - $exp(-StepNs / StageTauNs);
  localparam real SlewStepV        = SlewVPerUs * StepNs * 1.0e-3;

  // INTEGRATOR STATE
  // plate is 1 with the plates excited and 0 at rest, and it keeps its value
  // while they float. charge is dC (plate - 1/2) in fF, so a rest-to-excited
  // edge moves dC of it; the integrator follows it only with the reset open.
  real plate = 0.0;
  real charge = 0.0;
  real charge_at_release = 0.0;
  real plate_at_release = 0.0;
  real integrator_target = IntegratorResetV;
  real integrator_out = IntegratorResetV;

  // BEND OF THE CHARGE TRANSFER
  // The OTA's gain falls with its output swing, and the output common mode it
  // leaves reaches Vod through the network, so Vod departs from the line through
  // its full-scale points. With
  // u = charge / 500 fF the departure is Square u^2 + Cube (u^3 - u) + Fourth
  // (u^4 - u^2), which is zero at u = 0 and leaves the full-scale slope alone.
  // Beyond full scale it is held at its full-scale value, not extrapolated.
  function automatic real bend(input real moved_ff);
    real u;
    u = moved_ff / FullScaleFf;
    if (u > 1.0) u = 1.0;
    if (u < -1.0) u = -1.0;
    return IntegratorSquareV * u * u + IntegratorCubeV * (u * u * u - u)
         + IntegratorFourthV * (u * u * u * u - u * u);
  endfunction

  always @(posedge exh) plate = 1.0;
  always @(posedge exl) plate = 0.0;

  // TRIM AND SELF-TEST CHARGE
  // Their capacitors' bottom plates follow the reference plates, so they add
  // to the imbalance seen at the excitation edge.
  real added_ff;

  always @*
    added_ff = (trim_q[0] ? TrimBit0Ff : 0.0) + (trim_q[1] ? TrimBit1Ff : 0.0)
             + (trim_q[2] ? TrimBit2Ff : 0.0) + (trim_q[3] ? TrimBit3Ff : 0.0)
             + (trim_q[4] ? TrimBit4Ff : 0.0) + (trim_q[5] ? TrimBit5Ff : 0.0)
             + (st_p ? SelfTestPlusFf : 0.0) + (st_n ? SelfTestMinusFf : 0.0);

  always @(rst, delta_c_ff, added_ff, plate) begin
    charge = (delta_c_ff + added_ff) * (plate - 0.5);
    if (rst) begin
      charge_at_release = charge;
      plate_at_release  = plate;
      integrator_target = IntegratorResetV;
    end else begin
      integrator_target = IntegratorResetV + IntegratorReleaseV
                        + ChargeGainVPerFf * (charge - charge_at_release)
                        + bend(charge - charge_at_release)
                        + IntegratorResidueV * (plate - plate_at_release);
    end
  end

  // GAIN STAGE SAMPLE
  // C1 stores the integrator output when autozero opens. The noise of the
  // frame is drawn there, so one frame carries one draw of the output rms.
  real stored = 0.0;
  real noise = 0.0;
  logic [63:0] random_state = 64'h9E3779B97F4A7C15 ^ 64'(NoiseSeed);

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real first, second;
    first  = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  always @(negedge az) begin
    stored = integrator_out;
    noise  = NoiseUv * 1.0e-6 * gaussian();
  end

  // GAIN CODE
  // The code selects C1 units on both sides, so the ratio follows C1.
  real ratio;

  always @*
    ratio = StageRatio * (GainFixedShare + (gain_q[0] ? GainBit0Share : 0.0) + (gain_q[1] ? GainBit1Share : 0.0)
                        + (gain_q[2] ? GainBit2Share : 0.0) + (gain_q[3] ? GainBit3Share : 0.0)
                        + (gain_q[4] ? GainBit4Share : 0.0));

  // CLOSED-LOOP TRANSFER
  // s = (C1/C2) Vd / (1 + 1/T(s)). Three passes solve it to far below 1 uV.
  function automatic real amplify(input real difference);
    real ideal, swing, inverse;
    ideal = ratio * difference;
    swing = ideal;
    repeat (3) begin
      inverse = InverseLoopGain + InverseLoopSlope * swing + InverseLoopCurve * swing * swing;
      swing   = ideal / (1.0 + inverse);
    end
    return swing;
  endfunction

  // OUTPUT
  // Autozero wins over amplify when both are closed, because vout is then tied
  // to the amplifier input. With neither closed the output holds.
  real stage_target = CommonModeV;
  real output_level = CommonModeV;
  real change;

  initial vout = CommonModeV;

  always #(StepNs) begin
    integrator_out += (integrator_target - integrator_out) * IntegratorFactor;

    if (az)
      stage_target = CommonModeV + AutozeroOffsetV;
    else if (amp)
      stage_target = CommonModeV + StageOffsetV + noise + amplify(integrator_out - stored);

    change = (stage_target - output_level) * StageFactor;
    if (change > SlewStepV) change = SlewStepV;
    if (change < -SlewStepV) change = -SlewStepV;
    output_level += change;

    if (output_level > ClipHighV) output_level = ClipHighV;
    if (output_level < ClipLowV) output_level = ClipLowV;
    vout = output_level;
  end

endmodule
