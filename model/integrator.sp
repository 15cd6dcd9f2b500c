Integrator with the bench sensor and the gain-stage input capacitors, six frames for the model
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/bench/sensor.sp

.param slot=125n
.param edge=3n

* SUPPLY
vsup vdd 0 {vdd}

* PHASES
* The run starts in slot 6 of a frame, with the integrator reset and the plates at rest, so the
* operating point has a DC path at every node. Each frame is 4 us, so slot s of frame k is at
* (s - 6) slot + 4 us k. PWL sources behind 100 ohm stand in for the level shifters.
vrst rst_src 0 pulse({vdd} 0 {6*slot} {edge} {edge} {21*slot-edge} 4u)
vrstb rst_b_src 0 pulse(0 {vdd} {6*slot} {edge} {edge} {21*slot-edge} 4u)
vexl exl_src 0 pulse({vdd} 0 {8*slot} {edge} {edge} {21*slot-edge} 4u)
vexlb exl_b_src 0 pulse(0 {vdd} {8*slot} {edge} {edge} {21*slot-edge} 4u)
vexh exh_src 0 pulse(0 {vdd} {9*slot} {edge} {edge} {19*slot-edge} 4u)
vexhb exh_b_src 0 pulse({vdd} 0 {9*slot} {edge} {edge} {19*slot-edge} 4u)
rrst rst_src rst 100
rrstb rst_b_src rst_b 100
rexl exl_src exl 100
rexlb exl_b_src exl_b 100
rexh exh_src exh 100
rexhb exh_b_src exh_b 100

* REFERENCES THROUGH 1 KOHM OF RPPD
vex_source vex_source 0 1.65
xr_vex vex_source vex 0 rppd w=1u l=3.6u
vcm_source vcm_source 0 1.5
xr_vcm vcm_source vcm 0 rppd w=1u l=3.6u

* BIAS
* The amplifier output of the bias sees the amplifier's own diode.
xbias vdd 0 isrc_ota isnk_ota isrc_amp bias_loop bias_loop holt_bias
xdiode_amp isrc_amp isrc_amp 0 0 sg13_hv_nmos w=10u l=2u ng=2

* SENSOR
* Frames at 0, +500 fF, -500 fF, 0, +250 fF and -250 fF, each set in slot 6 while the
* integrator is reset.
vdc dc 0 pwl(0 0 4.05u 0 4.06u 0.5 8.05u 0.5 8.06u -0.5 12.05u -0.5 12.06u 0
+ 16.05u 0 16.06u 0.25 20.05u 0.25 20.06u -0.25)
xsensor exp exn sen dc 0 holt_sensor pad_sen=1p

* INTEGRATOR
xintegrator sen inn outp outn exp exn vex vcm isrc_ota isnk_ota vdd 0
+ rst rst_b exh exh_b exl exl_b
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 vdd holt_integrator $ trim code 0, self-test off

* GAIN-STAGE INPUTS AS LOAD
* The network is held in amplify with both summing nodes at a quiet 1.5 V, so each
* integrator output sees C1 to a fixed node as it does in the channel.
vquiet quiet 0 1.5
vlow low 0 0
xload outp outn quiet quiet quiet quiet low vdd vdd low low low low low vdd vdd vdd vdd vdd low vdd 0 holt_gain_network

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sen) v(inn) v(exp) v(exn) v(dc)
tran 1n 24u
wrdata integrator.txt v(outp) v(outn) v(sen) v(inn) v(exp) v(exn) v(dc)
.endc
.end
