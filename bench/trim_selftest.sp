HOLT self-test steps, one transient of the trim bench
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sensor.sp
.include $ROOT/bench/sequencer.sp
.include $ROOT/bench/frame.sp

* FRAME PLAN
* Frame k starts at 0.5 us + 4 us k, and a setting written during frame k is applied from
* slot 4 of frame k + 2. Frames 0 and 1 are warm-up.
*   frames 2 to 4     code 0 at dC = -500 fF, 0, +500 fF
*   frames 5, 6       self-test raising vout, at dC = 0 and -500 fF
*   frames 7, 8       self-test lowering vout, at dC = 0 and +500 fF

* SENSOR
* dC is stepped in slot 6, while the plates rest and the integrator is reset.
vdc dc 0 pwl(0 0 9.60u 0 9.70u -0.5 13.60u -0.5 13.70u 0 17.60u 0 17.70u 0.5 21.60u 0.5 21.70u 0
+ 25.60u 0 25.70u -0.5 29.60u -0.5 29.70u 0 33.60u 0 33.70u 0.5)
xsensor exp exn sen dc 0 holt_sensor pad_sen=1p

* SELF-TEST WRITES
* frame 3 slot 5: st
* frame 5 slot 12: st_neg
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
vtrim3 trim3_src 0 0
vtrim4 trim4_src 0 0
vtrim5 trim5_src 0 0
vst st_src 0 pwl(0 0 14.23u 0 14.232u {vddd})
vst_neg st_neg_src 0 pwl(0 0 22.35u 0 22.352u {vddd})
vgain0 gain0_src 0 0
vgain1 gain1_src 0 0
vgain2 gain2_src 0 0
vgain3 gain3_src 0 0
vgain4 gain4_src 0 {vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(dc) v(vddd) v(trim_q0) v(trim_q1) v(trim_q2) v(trim_q3) v(trim_q4) v(trim_q5) v(st_p) v(st_n)
tran 2n 36.75u 0 5n uic
wrdata trim_selftest.txt v(vout) v(valid) v(dc) v(vddd) v(trim_q0) v(trim_q1) v(trim_q2) v(trim_q3) v(trim_q4) v(trim_q5) v(st_p) v(st_n)
.endc
.end
