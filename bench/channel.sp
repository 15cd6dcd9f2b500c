HOLT channel, dC swept from -500 fF to +500 fF in one transient
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sensor.sp
.include $ROOT/bench/sequencer.sp

* SUPPLIES
* The run starts from zero with the supplies ramping in 200 ns (uic), because
* the operating point of the whole channel failed in some mismatch samples.
vdd vdd 0 pwl(0 0 200n {vdd})
vddd vddd 0 pwl(0 0 200n {vddd})

* REFERENCES THROUGH 1 KOHM OF RPPD
vex_source vex_source 0 1.65
xr_vex vex_source vex 0 rppd w=1u l=3.6u
vcm_source vcm_source 0 1.5
xr_vcm vcm_source vcm 0 rppd w=1u l=3.6u

* CLOCKS AND RESET
* Frame edges at 0.5 us + 4 us k. The first edge comes after the reset is
* released, and slot 0 follows each edge by three slot-clock edges.
vclk clk 0 pwl(0 0 60n 0 62n {vddd} 122.5n {vddd} 124.5n 0 125n 0) r=0
vframe clk_frame 0 pwl(0 0 498n 0 500n {vddd} 2498n {vddd} 2500n 0 4498n 0) r=498n
vreset rst_n 0 pwl(0 0 100n 0 102n {vddd})
xsequencer clk clk_frame rst_n rst az amp exh exl valid vddd 0 holt_sequencer_cosim

* SENSOR
* sen_pad is the pad and wiring capacitance on sen, which the balance
* capacitor on inn matches at 1 pF.
.param sen_pad=1p
* Two warm-up frames at dC = 0, then -500 fF to +500 fF in steps of 100 fF.
* Each step is made in slot 6, while the plates rest and the integrator is reset.
vdc dc 0 pwl(0 0 9.60u 0 9.70u -0.5 13.60u -0.5 13.70u -0.4 17.60u -0.4 17.70u -0.3
+ 21.60u -0.3 21.70u -0.2 25.60u -0.2 25.70u -0.1 29.60u -0.1 29.70u 0 33.60u 0 33.70u 0.1
+ 37.60u 0.1 37.70u 0.2 41.60u 0.2 41.70u 0.3 45.60u 0.3 45.70u 0.4 49.60u 0.4 49.70u 0.5)
xsensor exp exn sen dc 0 holt_sensor pad_sen={sen_pad}

* CHANNEL
xchannel vdd vddd 0 rst az amp exh exl vcm vex exp exn sen vout holt_channel
cload vout 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(valid) v(exh) v(dc) v(vdd) v(vddd) i(vdd) i(vddd)
tran 2n 53u 0 5n uic
wrdata channel.txt v(vout) v(valid) v(exh) v(dc) v(vdd) v(vddd) i(vdd) i(vddd)
.endc
.end
