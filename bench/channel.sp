HOLT channel, dC swept from -500 fF to +500 fF in one transient
* Every leaf from its schematic, so that a configuration that lists one drawn block
* runs this deck too. Sign-off puts each listed cell's netlist in their place.
.include $ROOT/ip/holt_bias.sp
.include $ROOT/ip/holt_shifter.sp
.include $ROOT/ip/holt_static_shifter.sp
.include $ROOT/ip/holt_switches.sp
.include $ROOT/ip/holt_caps.sp
.include $ROOT/ip/holt_trim.sp
.include $ROOT/ip/holt_ota.sp
.include $ROOT/ip/holt_gain_network.sp
.include $ROOT/ip/holt_amp.sp
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sensor.sp
.include $ROOT/bench/sequencer.sp
.include $ROOT/bench/frame.sp
.include $ROOT/bench/code_zero.sp

* SENSOR
* sen_pad is the pad and wiring capacitance on sen.
.param sen_pad=1p
* Two warm-up frames at dC = 0, then -500 fF to +500 fF in steps of 100 fF.
* Each step is made in slot 6, while the plates rest and the integrator is reset.
vdc dc 0 pwl(0 0 9.60u 0 9.70u -0.5 13.60u -0.5 13.70u -0.4 17.60u -0.4 17.70u -0.3
+ 21.60u -0.3 21.70u -0.2 25.60u -0.2 25.70u -0.1 29.60u -0.1 29.70u 0 33.60u 0 33.70u 0.1
+ 37.60u 0.1 37.70u 0.2 41.60u 0.2 41.70u 0.3 45.60u 0.3 45.70u 0.4 49.60u 0.4 49.70u 0.5)
xsensor exp exn sen dc 0 holt_sensor pad_sen={sen_pad}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(exh) v(dc) v(vdd) v(vddd) i(vdd) i(vddd)
tran 2n 53u 0 5n uic
wrdata channel.txt v(vout) v(valid) v(exh) v(dc) v(vdd) v(vddd) i(vdd) i(vddd)
.endc
.end
