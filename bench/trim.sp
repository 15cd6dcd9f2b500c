HOLT offset trim bit weights and self-test steps in one transient
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sensor.sp
.include $ROOT/bench/sequencer.sp
.include $ROOT/bench/frame.sp

* FRAME PLAN
* Frame k starts at 0.5 us + 4 us k. A setting written during frame k is applied from slot 4
* of frame k + 2, so each setting holds for two frames. A write in the last slots of a frame can
* miss the next capture and land a frame late, so the writes fall in varied slots from 3 to 26,
* and two of them move their bits a few slots apart. Frame 0 is warm-up.
*   frames 1 to 3     code 0 at dC = -500 fF, 0, +500 fF
*   frames 4 to 15    codes 1, 2, 4, 8, 16 and -32, two frames each, at dC = 0
*   frames 16, 17     self-test raising vout, at dC = 0 and -500 fF
*   frames 18, 19     self-test lowering vout, at dC = 0 and +500 fF

* SENSOR
* dC is stepped in slot 6, while the plates rest and the integrator is reset.
vdc dc 0 pwl(0 0 5.60u 0 5.70u -0.5 9.60u -0.5 9.70u 0 13.60u 0 13.70u 0.5 17.60u 0.5 17.70u 0
+ 69.60u 0 69.70u -0.5 73.60u -0.5 73.70u 0 77.60u 0 77.70u 0.5)
xsensor exp exn sen dc 0 holt_sensor pad_sen=1p

* TRIM AND SELF-TEST WRITES
* frame 2 slot 20: code 1
* frame 4 slots 3 and 8: code 2
* frame 6 slot 26: code 4
* frame 8 slot 9: code 8
* frame 10 slot 15: code 16
* frame 12 slot 23: code -32
* frame 14 slots 5 and 11: code 0 with st
* frame 16 slot 12: st_neg
vtrim0 trim0_src 0 pwl(0 0 11.35u 0 11.352u {vddd} 17.23u {vddd} 17.232u 0)
vtrim1 trim1_src 0 pwl(0 0 17.85u 0 17.852u {vddd} 28.10u {vddd} 28.102u 0)
vtrim2 trim2_src 0 pwl(0 0 28.10u 0 28.102u {vddd} 33.98u {vddd} 33.982u 0)
vtrim3 trim3_src 0 pwl(0 0 33.98u 0 33.982u {vddd} 42.73u {vddd} 42.732u 0)
vtrim4 trim4_src 0 pwl(0 0 42.73u 0 42.732u {vddd} 51.73u {vddd} 51.732u 0)
vtrim5 trim5_src 0 pwl(0 0 51.73u 0 51.732u {vddd} 57.48u {vddd} 57.482u 0)
vst st_src 0 pwl(0 0 58.23u 0 58.232u {vddd})
vst_neg st_neg_src 0 pwl(0 0 66.35u 0 66.352u {vddd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(dc) v(vddd) v(trim_q0) v(trim_q1) v(trim_q2) v(trim_q3) v(trim_q4) v(trim_q5) v(st_p) v(st_n)
tran 2n 80.75u 0 5n uic
wrdata trim.txt v(vout) v(valid) v(dc) v(vddd) v(trim_q0) v(trim_q1) v(trim_q2) v(trim_q3) v(trim_q4) v(trim_q5) v(st_p) v(st_n)
.endc
.end
