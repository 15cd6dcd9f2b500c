HOLT offset trim, weights of bits 3 to 5, one transient of the trim bench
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
*   frames 4 to 9     codes 8, 16 and -32, two frames each

* SENSOR
vdc dc 0 0
xsensor exp exn sen dc 0 holt_sensor pad_sen=1p

* TRIM WRITES
* frame 2 slot 9: code 8
* frame 4 slot 15: code 16
* frame 6 slot 23: code -32
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
vtrim3 trim3_src 0 pwl(0 0 9.98u 0 9.982u {vddd} 18.73u {vddd} 18.732u 0)
vtrim4 trim4_src 0 pwl(0 0 18.73u 0 18.732u {vddd} 27.73u {vddd} 27.732u 0)
vtrim5 trim5_src 0 pwl(0 0 27.73u 0 27.732u {vddd})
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
wrdata trim_high.txt v(vout) v(valid) v(dc) v(vddd) v(trim_q0) v(trim_q1) v(trim_q2) v(trim_q3) v(trim_q4) v(trim_q5) v(st_p) v(st_n)
.endc
.end
