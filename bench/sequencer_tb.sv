`timescale 1ns / 1ps

module sequencer_tb;

  // CLOCK PLAN
  // One half-slot tick makes both clocks. The edges sit at the mid-points of
  // the 2 ns edges of the channel bench, so each frame edge comes with a
  // falling slot-clock edge, half a slot away from the synchroniser's sampling.
  localparam real HalfSlotNs      = 62.5;
  localparam real FirstClockNs    = 61.0;
  localparam int  FrameTicks      = 64;     // half slots in one clk_frame period
  localparam int  FirstFrameTick  = 7;      // first frame edge at 498.5 ns
  localparam int  Slots           = 32;
  localparam int  StartEdges      = 3;      // two synchroniser stages, then the phase registers
  localparam int  ReleaseEdges    = 3;      // two reset synchroniser stages, then clk_frame sampled low
  localparam int  Frames          = 74;
  localparam real EdgeNs          = 2.0;    // phase edge time in the channel bench
  localparam real SettleNs        = 0.001;

  // SETTING PLAN
  // A frame start takes the setting that the first synchroniser stage held on
  // the first slot-clock rise after the frame edge, two rises before slot 0.
  localparam int  CaptureEdges    = 1;
  localparam int  ImbalanceSlot   = 6;      // after the last setting edge, in slot 5
  localparam int  CheckSlot       = 12;     // rst has fallen
  localparam real GuardNs         = 2.0;    // no input bit moves this close to a slot-clock rise
  localparam real ScatterNs       = 60.0;   // skew of a write away from a capture
  localparam real StraddleNs      = 40.0;   // skew on each side of a capture
  localparam int  RandomWrites    = 60;
  localparam logic [31:0] Seed    = 32'h2545F491;

  // Least counts of the cases the writes must reach.
  localparam int  LeastCaptures       = 60;
  localparam int  LeastAgreements     = 12;
  localparam int  LeastDisagreements  = 12;
  localparam int  LeastTornCaptures   = 6;
  localparam int  LeastSignTorn       = 2;
  localparam int  LeastResetWrites    = 3;
  localparam int  LeastReleaseWrites  = 3;
  localparam int  LeastSignSwaps      = 1;
  localparam int  LeastTestFrames     = 3;

  // OUTPUT CHECK
  // The limit is 4 % of the ideal step plus 10 mV, room for the model's gain
  // error, offset and noise at the typical corner. A slip that breaks the
  // double sampling moves vout by a large part of the step, which is beyond
  // the limit in every frame but those near zero imbalance.
  localparam real CommonModeV     = 1.5;
  localparam real GainVPerFf      = 2.0e-3;
  localparam real ToleranceV      = 10.0e-3;
  localparam real ToleranceShare  = 0.04;
  localparam real TrimStepFf      = 2.0;
  localparam real SelfTestFf      = 250.0;
  localparam real GainStepShare   = 1.0 / 128.0;  // of the gain at code 16, for each gain code

  // SETTING BITS
  // A setting is {gain, trim, st, st_neg}, and what it applies is {gain_q, trim_q, st_p, st_n}.
  localparam int SettingBits = 13;
  localparam int SettingValues = 1 << SettingBits;
  typedef logic [SettingBits-1:0] setting_t;
  localparam setting_t ResetSetting = {5'd16, 8'd0};

  // PHASE BITS
  localparam int Rst = 5, Az = 4, Amp = 3, Exh = 2, Exl = 1, Valid = 0;
  localparam logic [5:0] ResetState = 6'b100000;

  // CLOCKS AND RESET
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

  // SEQUENCER AND CHANNEL
  logic [5:0] trim = 6'd0;
  logic st = 1'b0;
  logic st_neg = 1'b0;
  logic [4:0] gain = 5'd16;
  logic rst, az, amp, exh, exl, valid;
  logic [5:0] trim_q;
  logic st_p, st_n;
  logic [4:0] gain_q;
  logic [5:0] phases;
  setting_t setting;
  setting_t applied;
  real delta_c_ff = 0.0;
  real vout;

  assign phases  = {rst, az, amp, exh, exl, valid};
  assign setting = {gain, trim, st, st_neg};
  assign applied = {gain_q, trim_q, st_p, st_n};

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

  holt_channel_model channel (
      .rst       (rst),
      .az        (az),
      .amp       (amp),
      .exh       (exh),
      .exl       (exl),
      .trim_q    (trim_q),
      .st_p      (st_p),
      .st_n      (st_n),
      .gain_q    (gain_q),
      .delta_c_ff(delta_c_ff),
      .vout      (vout)
  );

  // REPORTING
  int failures = 0;
  int frames_checked = 0;
  int plan_frame = -1;
  int plan_slot = 0;

  int setting_checks = 0;    // applied setting at the fall of rst
  int change_checks = 0;     // output changes outside reset
  int reset_checks = 0;      // outputs cleared as rst_n falls
  int vout_checks = 0;
  int captures = 0;
  int agreements = 0;        // captures that agree with the one before
  int disagreements = 0;     // captures that do not
  int torn_captures = 0;     // captures taken in the middle of a write
  int sign_torn = 0;         // of those, -1 and 0 caught as +31 or -32
  int new_settings = 0;      // changes of the applied setting
  int sign_swaps = 0;
  int test_up_frames = 0;
  int test_down_frames = 0;
  int reset_writes = 0;
  int release_writes = 0;

  int writing = 0;
  setting_t write_from;
  setting_t write_to;

  function automatic string phase_name(input int index);
    case (index)
      Rst:     return "rst";
      Az:      return "az";
      Amp:     return "amp";
      Exh:     return "exh";
      Exl:     return "exl";
      default: return "valid";
    endcase
  endfunction

  task automatic fail(input string check, input string detail);
    failures++;
    if (plan_frame < 0)
      $display("FAIL before frame 0 at %0.4f us: %s: %s", $realtime / 1000.0, check, detail);
    else
      $display("FAIL frame %0d at %0.4f us: %s: %s", plan_frame, $realtime / 1000.0, check, detail);
  endtask

  // SLOT TABLE
  // A phase is high from its rise up to its fall, wrapping into the next
  // frame. The first frame after reset keeps rst high through slot 0 and exh
  // low until slot 15, because no excitation came before it and slot 0 of a
  // running frame would raise exh with the integrator out of reset.
  function automatic bit high_in(input int slot, input int rise, input int fall);
    if (rise < fall) return slot >= rise && slot < fall;
    return slot >= rise || slot < fall;
  endfunction

  function automatic logic [5:0] expected_phases(input int slot, input bit first);
    logic [5:0] expected;
    expected[Rst]   = high_in(slot, 1, 12) || (first && slot == 0);
    expected[Az]    = high_in(slot, 1, 13);
    expected[Amp]   = high_in(slot, 14, 32);
    expected[Exh]   = high_in(slot, 15, 2) && !(first && slot < 15);
    expected[Exl]   = high_in(slot, 3, 14);
    expected[Valid] = high_in(slot, 30, 31);
    return expected;
  endfunction

  // New imbalance each frame, in 50 fF steps over the whole range and in an
  // order that changes sign often.
  function automatic real imbalance_ff(input int frame);
    return 50.0 * ((frame * 8) % 21 - 10);
  endfunction

  // With a self-test applied the imbalance stays on the side that the test
  // step moves away from, as a user points the test toward mid-scale.
  function automatic real frame_imbalance_ff(input int frame, input logic up, input logic down);
    if (up === 1'b1) return 0.75 * imbalance_ff(frame) - 125.0;
    if (down === 1'b1) return 0.75 * imbalance_ff(frame) + 125.0;
    return imbalance_ff(frame);
  endfunction

  // SETTINGS
  function automatic setting_t applied_of(input setting_t value);
    return {value[12:2], value[1] & ~value[0], value[1] & value[0]};
  endfunction

  function automatic real added_ff(input setting_t outputs);
    int code;
    code = $signed(outputs[7:2]);
    return TrimStepFf * code + (outputs[1] ? SelfTestFf : 0.0) - (outputs[0] ? SelfTestFf : 0.0);
  endfunction

  function automatic real gain_share(input setting_t outputs);
    return 1.0 + GainStepShare * (int'(outputs[12:8]) - 16);
  endfunction

  // BENCH STATE
  typedef enum {PowerUp, InReset, Waiting, Running} bench_state_t;

  bench_state_t state = PowerUp;
  real reset_time = -1.0e9;
  real last_clock_rise = -1.0e9;
  bit  first_frame = 1'b0;
  bit  frame_whole = 1'b0;
  bit  reached_slot_one = 1'b0;
  bit  period_open = 1'b0;
  bit  edge_after_release = 1'b0;
  bit  restart_edge = 1'b0;
  bit  may_wait = 1'b0;
  int  rises_since_release = 0;
  int  frame_edges = 0;
  int  edges_since_frame = 0;
  int  az_rises = 0;

  // CAPTURE STATE
  // held is the setting of the last capture since reset, and target the last
  // one that two successive captures agreed on. taken lists every value that
  // may be applied since reset.
  setting_t captured;
  setting_t held;
  setting_t target = ResetSetting;
  bit  capture_seen = 1'b0;
  bit  capture_pending = 1'b0;
  bit  have_held = 1'b0;
  bit  agreed_now = 1'b0;
  bit  taken [0:SettingValues-1];
  setting_t last_checked = ResetSetting;

  task automatic forget_captures();
    capture_seen    = 1'b0;
    capture_pending = 1'b0;
    have_held       = 1'b0;
    agreed_now      = 1'b0;
    target          = ResetSetting;
    last_checked    = ResetSetting;
    for (int i = 0; i < SettingValues; i++) taken[i] = 1'b0;
    taken[ResetSetting] = 1'b1;
  endtask

  initial forget_captures();

  // Assertion is asynchronous, so the reset state must be there at once.
  always @(negedge rst_n) begin
    state       = InReset;
    reset_time  = $realtime;
    frame_whole = 1'b0;
    forget_captures();
    #(SettleNs);
    if (phases !== ResetState)
      fail("reset state", $sformatf("rst az amp exh exl valid are %b as rst_n falls", phases));
    reset_checks++;
    if (applied !== ResetSetting)
      fail("reset clear", $sformatf("gain_q trim_q st_p st_n are %b %b %b %b as rst_n falls",
                                    gain_q, trim_q, st_p, st_n));
  end

  always @(posedge rst_n) begin
    if (state == InReset) begin
      state               = Waiting;
      rises_since_release = 0;
      edge_after_release  = 1'b0;
      restart_edge        = 1'b0;
    end
  end

  // ONE FRAME PER CLK_FRAME PERIOD
  // The frame that started in a period raises az once in it (slot 1).
  always @(posedge az) az_rises++;

  always @(posedge clk_frame) begin
    if (period_open && az_rises != (reached_slot_one ? 1 : 0))
      fail("frame rate", $sformatf("az rose %0d times in one clk_frame period", az_rises));
    az_rises        = 0;
    period_open     = 1'b1;
    frame_edges++;
    edges_since_frame = 0;
    if (state == Waiting) begin
      edge_after_release = 1'b1;
      if (rises_since_release >= ReleaseEdges) restart_edge = 1'b1;
    end
  end

  // FRAME START
  // Slot 0 begins on the third slot-clock edge after a frame edge. After a
  // release the sequencer restarts on the next frame edge. One that comes
  // within three slot-clock edges of the release may be missed, because the
  // reset synchroniser and one sample of clk_frame low come first. The
  // sequencer must then hold its reset state and restart on the edge after.
  always @(posedge clk) begin
    last_clock_rise = $realtime;
    if (state == Waiting) rises_since_release++;
    edges_since_frame++;
    if (frame_edges > 0 && edges_since_frame == CaptureEdges && rst_n === 1'b1
        && (state == Running || (state == Waiting && edge_after_release))) begin
      captured     = setting;
      capture_seen = 1'b1;
      if (writing > 0 && setting !== write_from && setting !== write_to) begin
        torn_captures++;
        if ((write_from[7:2] ^ write_to[7:2]) === 6'b111111 && (write_from[7:2] & write_to[7:2]) === 6'b000000
            && (setting[7:2] === 6'b011111 || setting[7:2] === 6'b100000))
          sign_torn++;
      end
    end
    if (frame_edges > 0 && edges_since_frame == StartEdges) begin
      plan_frame = frame_edges - 1;
      plan_slot  = 0;
      if (state == Waiting && edge_after_release) begin
        state       = Running;
        first_frame = 1'b1;
        may_wait    = !restart_edge;
      end else begin
        first_frame = 1'b0;
      end
      frame_whole      = state == Running;
      reached_slot_one = 1'b0;
      capture_pending  = state == Running && capture_seen;
      capture_seen     = 1'b0;
    end else begin
      plan_slot = (plan_slot + 1) % Slots;
    end
  end

  // MID-SLOT CHECK
  logic [5:0] expected;

  always @(negedge clk) begin
    if (state == Running && may_wait && plan_slot == 1) begin
      may_wait = 1'b0;
      if (phases === ResetState) begin
        state           = Waiting;
        frame_whole     = 1'b0;
        capture_pending = 1'b0;
      end
    end

    // A missed frame takes no capture, so the frame's capture counts only
    // once slot 1 shows that the frame started.
    if (state == Running && plan_slot == 1 && capture_pending) begin
      capture_pending = 1'b0;
      captures++;
      agreed_now = have_held && captured === held;
      if (agreed_now) begin
        agreements++;
        target = captured;
        taken[applied_of(captured)] = 1'b1;
      end else if (have_held) begin
        disagreements++;
      end
      held      = captured;
      have_held = 1'b1;
    end

    if (state == Running) begin
      expected = expected_phases(plan_slot, first_frame);
      if (phases !== expected)
        fail("slot table", $sformatf("slot %0d: rst az amp exh exl valid are %b, expected %b",
                                     plan_slot, phases, expected));
      if ($isunknown(applied))
        fail("setting", $sformatf("slot %0d: gain_q trim_q st_p st_n are %b %b %b %b", plan_slot, gain_q, trim_q,
                                  st_p, st_n));
      if (plan_slot == 1) reached_slot_one = 1'b1;
      if (plan_slot == ImbalanceSlot && rst === 1'b1) delta_c_ff = frame_imbalance_ff(plan_frame, st_p, st_n);
      if (plan_slot == CheckSlot) check_setting();
      if (plan_slot == Slots - 1 && frame_whole) frames_checked++;
    end else if (state != PowerUp) begin
      if (phases !== ResetState)
        fail("reset state", $sformatf("rst az amp exh exl valid are %b with %s", phases,
                                      state == InReset ? "rst_n low" : "no frame since release"));
      if (applied !== ResetSetting)
        fail("reset clear", $sformatf("gain_q trim_q st_p st_n are %b %b %b %b with %s", gain_q, trim_q, st_p, st_n,
                                      state == InReset ? "rst_n low" : "no frame since release"));
    end

    if (plan_frame == Frames - 1 && plan_slot == Slots - 1) begin
      check_coverage();
      $display("failures = %0d", failures);
      $display("frames = %0d", frames_checked);
      $display("setting_checks = %0d", setting_checks);
      $display("change_checks = %0d", change_checks);
      $display("reset_checks = %0d", reset_checks);
      $display("vout_checks = %0d", vout_checks);
      $display("captures = %0d", captures);
      $display("agreements = %0d", agreements);
      $display("disagreements = %0d", disagreements);
      $display("torn_captures = %0d", torn_captures);
      $display("new_settings = %0d", new_settings);
      $finish(0);
    end
  end

  // EDGE RECORD
  real rise_at [0:5];
  real fall_at [0:5];
  logic [5:0] last_phases = 6'bxxxxxx;

  initial begin
    for (int i = 0; i < 6; i++) begin
      rise_at[i] = -1.0e9;
      fall_at[i] = -1.0e9;
    end
  end

  always @(phases) begin
    for (int i = 0; i < 6; i++) begin
      if (phases[i] !== last_phases[i]) begin
        if (phases[i] === 1'b1) rise_at[i] = $realtime;
        else if (phases[i] === 1'b0) fall_at[i] = $realtime;
      end
    end
    last_phases = phases;
  end

  // APPLIED SETTING
  // At the fall of rst the outputs must show the last setting that two
  // successive captures agreed on. A frame whose capture agreed with the one
  // before must have applied it already.
  task automatic check_setting();
    setting_checks++;
    if (!taken[applied])
      fail("setting", $sformatf("gain_q trim_q st_p st_n are %b, never held at two successive captures",
                                applied));
    else if (applied !== applied_of(target))
      fail(agreed_now ? "setting late" : "setting",
           $sformatf("gain_q trim_q st_p st_n are %b, expected %b", applied, applied_of(target)));
    if (applied !== last_checked) new_settings++;
    last_checked = applied;
  endtask

  // OUTPUT CHANGES
  // Outside reset the outputs move only on a slot-clock rise while rst and
  // exl are high and neither rises there, and every new value is one that may
  // be applied. The self-test selects never close together, and one closes
  // a whole edge time after the other has opened. The one value that was
  // never a setting is the open pair between the two selects of a sign change.
  real test_up_fall = -1.0e9;
  real test_down_fall = -1.0e9;
  setting_t last_applied = ResetSetting;

  always begin
    @(applied);
    #(SettleNs);
    check_change($realtime - SettleNs);
  end

  function automatic bit select_break(input setting_t value, input setting_t previous);
    setting_t wanted;
    wanted = applied_of(target);
    return value === {wanted[12:2], 2'b00} && previous[1:0] != 2'b00 && wanted[1:0] != 2'b00
           && wanted[1:0] != previous[1:0];
  endfunction

  task automatic check_change(input real at);
    bit up_rose, down_rose;
    up_rose   = st_p === 1'b1 && last_applied[1] !== 1'b1;
    down_rose = st_n === 1'b1 && last_applied[0] !== 1'b1;
    if (st_p !== 1'b1 && last_applied[1] === 1'b1) test_up_fall = at;
    if (st_n !== 1'b1 && last_applied[0] === 1'b1) test_down_fall = at;

    if (state != PowerUp && rst_n === 1'b1 && applied !== last_applied) begin
      change_checks++;
      if (at != last_clock_rise)
        fail("setting edge", "gain_q, trim_q, st_p or st_n changed between slot-clock edges");
      if (rst !== 1'b1 || exl !== 1'b1 || rise_at[Rst] == at || rise_at[Exl] == at)
        fail("setting window", $sformatf("gain_q trim_q st_p st_n changed to %b %b %b %b with rst %b, exl %b",
                                         gain_q, trim_q, st_p, st_n, rst, exl));
      if (st_p === 1'b1 && st_n === 1'b1) fail("self-test select", "st_p and st_n are high together");
      if (up_rose && test_down_fall > at - EdgeNs)
        fail("self-test select", "st_p rises within one edge time of the fall of st_n");
      if (down_rose && test_up_fall > at - EdgeNs)
        fail("self-test select", "st_n rises within one edge time of the fall of st_p");
      if (select_break(applied, last_applied)) sign_swaps++;
      else if (!taken[applied])
        fail("setting", $sformatf("gain_q trim_q st_p st_n changed to %b, never held at two successive captures",
                                  applied));
    end
    last_applied = applied;
  endtask

  // EDGE RULES
  // Every edge of one instant is judged on the settled phases just after it.
  // A rise must also come a whole edge time after the fall of the phase it
  // must not overlap, so that two edges of one instant count as an overlap.
  function automatic bit rose(input int index, input real at);
    return rise_at[index] == at;
  endfunction

  function automatic bit fell(input int index, input real at);
    return fall_at[index] == at;
  endfunction

  task automatic check_edges(input real at);
    if (state == PowerUp) return;

    if (at != last_clock_rise && at != reset_time)
      fail("slot boundary", "a phase changed between slot-clock edges");

    // reset
    if (rst_n === 1'b0) begin
      for (int i = 0; i < 6; i++)
        if (i != Rst && rose(i, at))
          fail("reset", $sformatf("%s rises while rst_n is low", phase_name(i)));
      if (phases !== ResetState)
        fail("reset state", $sformatf("rst az amp exh exl valid are %b with rst_n low", phases));
    end

    // non-overlap
    if (az === 1'b1 && amp === 1'b1) fail("non-overlap az/amp", "az and amp are high together");
    if (exh === 1'b1 && exl === 1'b1) fail("non-overlap exh/exl", "exh and exl are high together");
    if (rose(Az, at) && fall_at[Amp] > at - EdgeNs)
      fail("non-overlap az/amp", "az rises within one edge time of the fall of amp");
    if (rose(Amp, at) && fall_at[Az] > at - EdgeNs)
      fail("non-overlap az/amp", "amp rises within one edge time of the fall of az");
    if (rose(Exh, at) && fall_at[Exl] > at - EdgeNs)
      fail("non-overlap exh/exl", "exh rises within one edge time of the fall of exl");
    if (rose(Exl, at) && fall_at[Exh] > at - EdgeNs)
      fail("non-overlap exh/exl", "exl rises within one edge time of the fall of exh");

    // gain stage and reset
    if ((rose(Rst, at) || rose(Az, at)) && amp !== 1'b0)
      fail("order", "amp is still high as az or rst rises");

    // return charge through the reset switch
    if (fell(Exh, at) && rst !== 1'b1) fail("order", "exh falls while rst is low");
    if (rose(Exl, at) && rst !== 1'b1) fail("order", "exl rises while rst is low");

    // correlated double sampling
    if (fell(Rst, at) && (az !== 1'b1 || exl !== 1'b1 || amp !== 1'b0 || exh !== 1'b0))
      fail("CDS order", $sformatf("rst falls with az %b, exl %b, amp %b, exh %b (expected 1 1 0 0)",
                                  az, exl, amp, exh));
    if (rose(Amp, at) && (rst !== 1'b0 || az !== 1'b0 || exh !== 1'b0 || !(fall_at[Rst] < fall_at[Az])))
      fail("CDS order", "amp rises before rst and then az have fallen, or after exh has risen");
    if (rose(Exh, at) && (rst !== 1'b0 || az !== 1'b0 || exl !== 1'b0 || amp !== 1'b1
                          || !(fall_at[Az] < fall_at[Exl]) || !(rise_at[Amp] < at)))
      fail("CDS order", "exh rises before exl has fallen and amp has risen");
  endtask

  always begin
    @(phases);
    #(SettleNs);
    check_edges($realtime - SettleNs);
  end

  // OUTPUT
  // The setting adds its own imbalance to the sensor's, and the gain code
  // scales the whole.
  always @(negedge valid) begin
    real input_ff, gain, ideal, limit;
    if (state == Running && rst_n === 1'b1) begin
      vout_checks++;
      input_ff = delta_c_ff + added_ff(applied);
      gain     = GainVPerFf * gain_share(applied);
      ideal    = CommonModeV + gain * input_ff;
      limit    = ToleranceV + ToleranceShare * gain * (input_ff < 0.0 ? -input_ff : input_ff);
      if (vout - ideal > limit || ideal - vout > limit)
        fail("vout", $sformatf("%.4f V at %.0f fF with %.0f fF set at gain code %0d, %.1f mV from %.4f V, limit %.1f mV",
                               vout, delta_c_ff, added_ff(applied), applied[12:8], (vout - ideal) * 1.0e3, ideal,
                               limit * 1.0e3));
      if (st_p === 1'b1) test_up_frames++;
      if (st_n === 1'b1) test_down_frames++;
    end
  end

  // RESETS
  // Power-up reset first, then four resets in the middle of frames: in slot
  // 20 with amp and exh high (released while clk_frame is high), in slot 12
  // with az and exl high, in slot 1 with rst, az and exh high, and in slot 30
  // with valid high, released 125 ns before a frame edge.
  task automatic wait_for_slot(input int frame, input int slot);
    do @(negedge clk); while (!(plan_frame == frame && plan_slot == slot));
  endtask

  task automatic reset_pulse(input int assert_frame, input int assert_slot, input real assert_delay,
                             input int release_frame, input int release_slot, input real release_delay);
    wait_for_slot(assert_frame, assert_slot);
    #(assert_delay) rst_n = 1'b0;
    wait_for_slot(release_frame, release_slot);
    #(release_delay) rst_n = 1'b1;
  endtask

  initial begin
    #20.0 rst_n = 1'b0;
    #81.0 rst_n = 1'b1;
    reset_pulse(20, 20, 30.0, 21, 9, 20.0);
    reset_pulse(45, 12, 15.0, 45, 25, 40.0);
    reset_pulse(60, 1, 45.0, 60, 6, 10.0);
    reset_pulse(68, 30, 20.0, 69, 28, 0.0);
  end

  // COVERAGE
  task automatic least(input string name, input int count, input int minimum);
    if (count < minimum) fail("coverage", $sformatf("%0d %s, at least %0d expected", count, name, minimum));
  endtask

  task automatic check_coverage();
    least("captures", captures, LeastCaptures);
    least("captures that agree", agreements, LeastAgreements);
    least("captures that disagree", disagreements, LeastDisagreements);
    least("torn captures", torn_captures, LeastTornCaptures);
    least("torn captures of -1 and 0", sign_torn, LeastSignTorn);
    least("writes in reset", reset_writes, LeastResetWrites);
    least("writes after release", release_writes, LeastReleaseWrites);
    least("self-test sign swaps", sign_swaps, LeastSignSwaps);
    least("frames with st_p", test_up_frames, LeastTestFrames);
    least("frames with st_n", test_down_frames, LeastTestFrames);
  endtask

  // RANDOM DRAWS
  logic [31:0] random_state = Seed;

  function automatic int unsigned draw(input int unsigned range);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state % range;
  endfunction

  function automatic setting_t other_value(input setting_t value, input int least_bits);
    setting_t candidate;
    candidate = setting_t'(draw(SettingValues));
    for (int tries = 0; tries < 16 && $countones(candidate ^ value) < least_bits; tries++)
      candidate = setting_t'(draw(SettingValues));
    if ($countones(candidate ^ value) < least_bits) candidate = ~value;
    return candidate;
  endfunction

  // SETTING WRITES
  // A bit that would move within GuardNs of a slot-clock rise moves GuardNs
  // after it instead, so the bench and the synchroniser see the same value.
  bit reset_window = 1'b0;

  function automatic real clear_of_rise(input real at);
    real period, phase;
    period = 2.0 * HalfSlotNs;
    phase  = at - FirstClockNs - period * $floor((at - FirstClockNs) / period);
    if (phase < GuardNs) return at - phase + GuardNs;
    if (phase > period - GuardNs) return at - phase + period + GuardNs;
    return at;
  endfunction

  // Each changing bit moves at its own instant, from late_at for the bits in
  // late and from early_at for the others, up to spread ns after it.
  task automatic write_setting(input setting_t value, input setting_t late,
                               input real early_at, input real late_at, input real spread);
    real when [0:SettingBits-1];
    bit  due [0:SettingBits-1];
    int  next;
    writing++;
    write_from = setting;
    write_to   = value;
    for (int i = 0; i < SettingBits; i++) begin
      when[i] = clear_of_rise((late[i] ? late_at : early_at) + spread * draw(1000) / 1000.0);
      due[i]  = value[i] !== setting[i];
    end
    for (int step = 0; step < SettingBits; step++) begin
      next = -1;
      for (int i = 0; i < SettingBits; i++)
        if (due[i] && (next < 0 || when[i] < when[next])) next = i;
      if (next >= 0) begin
        if (when[next] > $realtime) #(when[next] - $realtime);
        if (next >= 8) gain[next - 8] = value[next];
        else if (next >= 2) trim[next - 2] = value[next];
        else if (next == 1) st = value[1];
        else st_neg = value[0];
        due[next] = 1'b0;
      end
    end
    writing--;
  endtask

  task automatic write_soon(input setting_t value, input int most_slots);
    repeat (draw(most_slots + 1)) @(negedge clk);
    wait (!reset_window);
    write_setting(value, '0, $realtime + draw(100), $realtime, ScatterNs);
  endtask

  // The bits in late move after the capture that follows the next frame edge,
  // the others before it.
  task automatic write_across_capture(input setting_t value, input setting_t late);
    real capture_at;
    @(posedge clk_frame);
    if (reset_window) return;
    capture_at = $realtime + HalfSlotNs;
    write_setting(value, late, capture_at - GuardNs - 1.0 - StraddleNs, capture_at + GuardNs + 1.0, StraddleNs);
  endtask

  // Both writes are caught as +31 (011111): -1 to 0 with bit 5 early, and
  // 0 to -1 with bit 5 late. Any other code is first written to 0. The gain
  // code and the self-test stay as they are.
  task automatic write_sign_across_capture();
    if (trim === 6'b111111)
      write_across_capture({setting[12:8], 6'b000000, setting[1:0]}, 13'b00000_0111_1100);
    else if (trim === 6'b000000)
      write_across_capture({setting[12:8], 6'b111111, setting[1:0]}, 13'b00000_1000_0000);
    else
      write_soon({setting[12:8], 6'b000000, setting[1:0]}, 8);
  endtask

  task automatic write_across_any_capture();
    setting_t value, late;
    value = other_value(setting, 2);
    late  = setting_t'(draw(SettingValues)) & (value ^ setting);
    if (late == '0 || late == (value ^ setting)) late = (value ^ setting) & ((value ^ setting) - 1'b1);
    write_across_capture(value, late);
  endtask

  // One write between each pair of successive captures, three times, so the
  // first two values are held at one capture each and must never be taken.
  task automatic write_each_frame();
    repeat (3) begin
      @(posedge clk_frame);
      #(HalfSlotNs * (4 + draw(50)));
      if (!reset_window) write_setting(other_value(setting, 1), '0, $realtime, $realtime, ScatterNs);
    end
  endtask

  initial begin : setting_writes
    setting_t value;
    int kind;
    @(posedge rst_n);

    // Opening cases: both torn codes of -1 and 0, then a self-test sign change.
    write_soon({5'd16, 6'b111111, 2'b00}, 8);
    repeat (2) @(posedge clk_frame);
    write_sign_across_capture();
    repeat (2) @(posedge clk_frame);
    write_sign_across_capture();
    repeat (2) @(posedge clk_frame);
    write_soon({5'd16, 6'd5, 2'b10}, 16);
    repeat (2) @(posedge clk_frame);
    write_soon({5'd16, 6'd5, 2'b11}, 16);
    repeat (2) @(posedge clk_frame);

    for (int w = 0; w < RandomWrites; w++) begin
      kind = draw(100);
      if (kind < 10) begin
        write_sign_across_capture();
      end else if (kind < 35) begin
        write_across_any_capture();
      end else if (kind < 60) begin
        write_soon(setting_t'(draw(SettingValues)), 3 * Slots);
      end else if (kind < 75) begin
        repeat (2 + draw(2)) write_soon(setting_t'(draw(SettingValues)), 6);
      end else if (kind < 85) begin
        write_each_frame();
      end else begin
        value = setting_t'(draw(SettingValues));
        write_soon(value, 8);
        write_soon(value, 8);
      end
      repeat (draw(3)) @(posedge clk_frame);
    end
  end

  // WRITES AROUND RESETS
  // At each reset in a frame, one write while rst_n is low and one a few
  // slots after its release.
  initial begin : writes_around_resets
    @(posedge rst_n);
    repeat (4) begin
      @(negedge rst_n);
      reset_window = 1'b1;
      #(10.0 + draw(40));
      wait (writing == 0);
      if (rst_n === 1'b0) begin
        write_setting(setting_t'(draw(SettingValues)), '0, $realtime, $realtime, 30.0);
        if (rst_n === 1'b0) reset_writes++;
        if (rst_n === 1'b0) @(posedge rst_n);
      end
      repeat (1 + draw(4)) @(negedge clk);
      write_setting(setting_t'(draw(SettingValues)), '0, $realtime, $realtime, 30.0);
      release_writes++;
      reset_window = 1'b0;
    end
  end

endmodule
