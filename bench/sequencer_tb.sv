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

  // OUTPUT CHECK
  // The limit is 4 % of the ideal step plus 10 mV, room for the model's gain
  // error, offset and noise at the typical corner. A slip that breaks the
  // double sampling moves vout by a large part of the step, which is beyond
  // the limit in every frame but those near zero imbalance.
  localparam real CommonModeV     = 1.5;
  localparam real GainVPerFf      = 2.0e-3;
  localparam real ToleranceV      = 10.0e-3;
  localparam real ToleranceShare  = 0.04;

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
  logic rst, az, amp, exh, exl, valid;
  logic [5:0] trim_q;
  logic st_p, st_n;
  logic [5:0] phases;
  real delta_c_ff = 0.0;
  real vout;

  assign phases = {rst, az, amp, exh, exl, valid};

  holt_sequencer sequencer (
      .clk      (clk),
      .clk_frame(clk_frame),
      .rst_n    (rst_n),
      .trim     (6'd0),
      .st       (1'b0),
      .st_neg   (1'b0),
      .rst      (rst),
      .az       (az),
      .amp      (amp),
      .exh      (exh),
      .exl      (exl),
      .valid    (valid),
      .trim_q   (trim_q),
      .st_p     (st_p),
      .st_n     (st_n)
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
      .delta_c_ff(delta_c_ff),
      .vout      (vout)
  );

  // REPORTING
  int failures = 0;
  int frames_checked = 0;
  int plan_frame = -1;
  int plan_slot = 0;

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

  // Assertion is asynchronous, so the reset state must be there at once.
  always @(negedge rst_n) begin
    state       = InReset;
    reset_time  = $realtime;
    frame_whole = 1'b0;
    #(SettleNs);
    if (phases !== ResetState)
      fail("reset state", $sformatf("rst az amp exh exl valid are %b as rst_n falls", phases));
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
        state       = Waiting;
        frame_whole = 1'b0;
      end
    end

    if (state == Running) begin
      expected = expected_phases(plan_slot, first_frame);
      if (phases !== expected)
        fail("slot table", $sformatf("slot %0d: rst az amp exh exl valid are %b, expected %b",
                                     plan_slot, phases, expected));
      if (plan_slot == 1) reached_slot_one = 1'b1;
      if (plan_slot == 4 && rst === 1'b1) delta_c_ff = imbalance_ff(plan_frame);
      if (plan_slot == Slots - 1 && frame_whole) frames_checked++;
    end else if (state != PowerUp && phases !== ResetState) begin
      fail("reset state", $sformatf("rst az amp exh exl valid are %b with %s", phases,
                                    state == InReset ? "rst_n low" : "no frame since release"));
    end

    if (plan_frame == Frames - 1 && plan_slot == Slots - 1) begin
      $display("failures = %0d", failures);
      $display("frames = %0d", frames_checked);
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
  always @(negedge valid) begin
    real ideal, limit;
    if (state == Running && rst_n === 1'b1) begin
      ideal = CommonModeV + GainVPerFf * delta_c_ff;
      limit = ToleranceV + ToleranceShare * GainVPerFf * (delta_c_ff < 0.0 ? -delta_c_ff : delta_c_ff);
      if (vout - ideal > limit || ideal - vout > limit)
        fail("vout", $sformatf("%.4f V at %.0f fF, %.1f mV from %.4f V, limit %.1f mV",
                               vout, delta_c_ff, (vout - ideal) * 1.0e3, ideal, limit * 1.0e3));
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

endmodule
