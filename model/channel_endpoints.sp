HOLT channel at -500 fF and +500 fF after two warm-up frames, for the model bench
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sensor.sp
.include $ROOT/bench/sequencer.sp
.include $ROOT/bench/frame.sp
.include $ROOT/bench/code_zero.sp

* SENSOR
* Two warm-up frames at dC = 0, then -500 fF and +500 fF, each set in slot 6 while the
* plates rest and the integrator is reset, as in the channel bench.
vdc dc 0 pwl(0 0 9.60u 0 9.70u -0.5 13.60u -0.5 13.70u 0.5)
xsensor exp exn sen dc 0 holt_sensor pad_sen=1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(dc)
tran 2n 17.5u 0 5n uic
wrdata channel_endpoints.txt v(vout) v(valid) v(dc)
.endc
.end
