HOLT channel with a membrane sensor, dC swept from -500 fF to +500 fF in one transient
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/membrane_sensor.sp
.include $ROOT/bench/sequencer.sp
.include $ROOT/bench/frame.sp
.include $ROOT/bench/code_zero.sp

* SENSOR
* Two warm-up frames at dC = 0, then -500 fF to +500 fF in steps of 100 fF.
* Each step is made in slot 6, while the plates rest and the integrator is reset.
vdc dc 0 pwl(0 0 9.60u 0 9.70u -0.5 13.60u -0.5 13.70u -0.4 17.60u -0.4 17.70u -0.3
+ 21.60u -0.3 21.70u -0.2 25.60u -0.2 25.70u -0.1 29.60u -0.1 29.70u 0 33.60u 0 33.70u 0.1
+ 37.60u 0.1 37.70u 0.2 41.60u 0.2 41.70u 0.3 45.60u 0.3 45.70u 0.4 49.60u 0.4 49.70u 0.5)
xsensor exp exn sen dc 0 holt_membrane_sensor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(dc)
tran 2n 53u 0 5n uic
wrdata membrane.txt v(vout) v(valid) v(dc)
.endc
.end
