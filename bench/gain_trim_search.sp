HOLT gain trim, gain at codes 16 and 0 in one transient of the gain_trim bench
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sensor.sp
.include $ROOT/bench/sequencer.sp
.include $ROOT/bench/frame.sp

* FRAME PLAN
* Frame k starts at 0.5 us + 4 us k. Frames 0 and 1 are warm-up at dC = 0.
*   frames 2 and 3    code 16, dC = -500 fF and +500 fF
*   frames 4 and 5    code 0, dC = -500 fF and +500 fF
* Code 0 is written in slot 10 of frame 2, agrees at the captures of frames 3 and 4, and is
* applied in slot 4 of frame 4, before the dC step of slot 6.

* SENSOR
vdc dc 0 pwl(0 0 9.60u 0 9.70u -0.5 13.60u -0.5 13.70u 0.5 17.60u 0.5 17.70u -0.5
+ 21.60u -0.5 21.70u 0.5)
xsensor exp exn sen dc 0 holt_sensor pad_sen=1p

* TRIM AND SELF-TEST AT REST
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
vtrim3 trim3_src 0 0
vtrim4 trim4_src 0 0
vtrim5 trim5_src 0 0
vst st_src 0 0
vst_neg st_neg_src 0 0

* GAIN WRITE
* frame 2 slot 10: code 0
vgain0 gain0_src 0 0
vgain1 gain1_src 0 0
vgain2 gain2_src 0 0
vgain3 gain3_src 0 0
vgain4 gain4_src 0 pwl(0 {vddd} 10.10u {vddd} 10.102u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(dc) v(vddd) v(gain_q0) v(gain_q1) v(gain_q2) v(gain_q3) v(gain_q4)
tran 2n 24.75u 0 5n uic
wrdata gain_trim_search.txt v(vout) v(valid) v(dc) v(vddd) v(gain_q0) v(gain_q1) v(gain_q2) v(gain_q3) v(gain_q4)
.endc
.end
