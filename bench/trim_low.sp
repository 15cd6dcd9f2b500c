HOLT offset trim, weights of bits 0 to 2, one transient of the trim bench
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sensor.sp
.include $ROOT/bench/sequencer.sp
.include $ROOT/bench/frame.sp

* FRAME PLAN
* Frame k starts at 0.5 us + 4 us k. A setting written during frame k is applied from slot 4
* of frame k + 2, so each setting holds for two frames. Frames 0 to 2 are warm-up, and dC stays
* at 0. The output common mode of the first frames after power-up settles by about 1/20 a frame
* at slow_hot and 1/8 at slow_cold, and frame 2 was still 0.16 mV and 0.33 mV from its final
* value there, which is a tenth of a bit weight, so code 0 waits for frame 3.
*   frame 3           code 0
*   frames 4 to 9     codes 1, 2 and 4, two frames each
* A write in the last slots of a frame can miss the next capture and land a frame late, so
* the writes fall in varied slots, and one of them moves its bits five slots apart.

* SENSOR
vdc dc 0 0
xsensor exp exn sen dc 0 holt_sensor pad_sen=1p

* TRIM WRITES
* frame 2 slot 20: code 1
* frame 4 slots 3 and 8: code 2
* frame 6 slot 26: code 4
vtrim0 trim0_src 0 pwl(0 0 11.35u 0 11.352u {vddd} 17.23u {vddd} 17.232u 0)
vtrim1 trim1_src 0 pwl(0 0 17.85u 0 17.852u {vddd} 28.10u {vddd} 28.102u 0)
vtrim2 trim2_src 0 pwl(0 0 28.10u 0 28.102u {vddd})
vtrim3 trim3_src 0 0
vtrim4 trim4_src 0 0
vtrim5 trim5_src 0 0
vst st_src 0 0
vst_neg st_neg_src 0 0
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
tran 2n 40.75u 0 5n uic
wrdata trim_low.txt v(vout) v(valid) v(dc) v(vddd) v(trim_q0) v(trim_q1) v(trim_q2) v(trim_q3) v(trim_q4) v(trim_q5) v(st_p) v(st_n)
.endc
.end
