HOLT gain trim, gain at the picked code, the second transient of the gain_trim bench
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sensor.sp
.include $ROOT/bench/sequencer.sp
.include $ROOT/bench/frame.sp

* FRAME PLAN
* Frame k starts at 0.5 us + 4 us k. The code is on the inputs from the start, agrees at the
* captures of frames 0 and 1 and is applied in slot 4 of frame 1.
*   frames 0 and 1    warm-up at dC = 0
*   frames 2 and 3    picked code, dC = -500 fF and +500 fF

* SENSOR
vdc dc 0 pwl(0 0 9.60u 0 9.70u -0.5 13.60u -0.5 13.70u 0.5)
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

* GAIN CODE
* The bench writes the picked code into this line.
.param gain_code=16
.func gain_bit(k) {floor(gain_code/2^k) - 2*floor(gain_code/2^(k+1))}
vgain0 gain0_src 0 {vddd*gain_bit(0)}
vgain1 gain1_src 0 {vddd*gain_bit(1)}
vgain2 gain2_src 0 {vddd*gain_bit(2)}
vgain3 gain3_src 0 {vddd*gain_bit(3)}
vgain4 gain4_src 0 {vddd*gain_bit(4)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(dc) v(vddd) v(gain_q0) v(gain_q1) v(gain_q2) v(gain_q3) v(gain_q4)
tran 2n 16.75u 0 5n uic
wrdata gain_trim_check.txt v(vout) v(valid) v(dc) v(vddd) v(gain_q0) v(gain_q1) v(gain_q2) v(gain_q3) v(gain_q4)
.endc
.end
