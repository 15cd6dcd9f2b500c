HOLT channel gain with three sensors, frames at -500 fF and +500 fF for each, in one transient
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sequencer.sp
.include $ROOT/bench/frame.sp
.include $ROOT/bench/code_zero.sp

* SENSOR WITH STEPPED BASE AND PAD
* The bench sensor (2 pF plates, 1 pF on each pin), and its base and sen pad stepped by
* charge terms. Each term is a charge on a 1 pF capacitor whose far side follows sen:
* dC (v(exp) - v(exn)) for the imbalance, dbase (v(exp) + v(exn) - 2 v(sen)) for a base
* change on both plates, and -dpad v(sen) for a pad change. The control nodes dc, dbase
* and dpad carry their steps in pF.
.subckt holt_range_sensor exp exn sen dc dbase dpad vss
cplate_p exp sen 2p
cplate_n exn sen 2p
bdelta drive_delta vss v='v(sen) + (v(exp) - v(exn)) * v(dc)'
cdelta drive_delta sen 1p
bbase drive_base vss v='v(sen) + (v(exp) + v(exn) - 2 * v(sen)) * v(dbase)'
cbase drive_base sen 1p
bpad drive_pad vss v='v(sen) - v(sen) * v(dpad)'
cpad drive_pad sen 1p
cpad_exp exp vss 1p
cpad_exn exn vss 1p
cpad_sen sen vss 1p
.ends holt_range_sensor

* FRAMES
* Two warm-up frames at dC = 0, then -500 fF and +500 fF with the bench sensor, with a
* 1.6 pF base and 0.5 pF on sen, and with a 2.4 pF base and 2.0 pF on sen. Each step
* is made in slot 6, while the plates rest and the integrator is reset. Without a
* warm-up frame the bench sensor gave 2.05 mV/fF, and with one, the second frame after
* power-up was still 2.7 mV off at slow_hot once the OTA's bias lines were held.
vdc dc 0 pwl(0 0 9.60u 0 9.70u -0.5 13.60u -0.5 13.70u 0.5 17.60u 0.5 17.70u -0.5
+ 21.60u -0.5 21.70u 0.5 25.60u 0.5 25.70u -0.5 29.60u -0.5 29.70u 0.5)
vbase dbase 0 pwl(0 0 17.60u 0 17.70u -0.4 25.60u -0.4 25.70u 0.4)
vpad dpad 0 pwl(0 0 17.60u 0 17.70u -0.5 25.60u -0.5 25.70u 1.0)
xsensor exp exn sen dc dbase dpad 0 holt_range_sensor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(dc) v(dbase) v(dpad)
tran 2n 33u 0 5n uic
wrdata sensor_range.txt v(vout) v(valid) v(dc) v(dbase) v(dpad)
.endc
.end
