HOLT channel offset at dC = 0, referred through the gain of the same run
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sensor.sp
.include $ROOT/bench/sequencer.sp
.include $ROOT/bench/frame.sp
.include $ROOT/bench/code_zero.sp

* SENSOR
* Two warm-up frames and one at dC = 0, then +500 fF for the slope. The output still moved
* by 0.1 mV between frames 1 and 2 at typical. The step is made in slot 6, while the plates
* rest and the integrator is reset.
vdc dc 0 pwl(0 0 13.60u 0 13.70u 0.5)
xsensor exp exn sen dc 0 holt_sensor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(dc) v(vcm)
tran 2n 17u 0 5n uic
wrdata offset.txt v(vout) v(valid) v(dc) v(vcm)
.endc
.end
