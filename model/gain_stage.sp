Gain stage from a differential source over the output swing, nine frames for the model
.include $ROOT/ip/holt_gain_stage.sp

* TOLERANCE
* The model's bend of the gain stage is a fit of microvolts against a volt of swing. At the
* sign-off's reltol of 1e-3 the model's INL at fast_cold went from 0.0027 % to 0.015 % of
* span, against 0.0029 % for the transistor channel, so this deck keeps 1e-4.
.option reltol=1e-4

.param slot=125n
.param edge=3n

* SUPPLY
vsup vdd 0 {vdd}

* PHASES
* The run starts in slot 6 of a frame, in autozero, so the operating point has a DC path at
* every node. Slot s of frame k is at (s - 6) slot + 4 us k.
vaz az_src 0 pulse({vdd} 0 {7*slot} {edge} {edge} {20*slot-edge} 4u)
vazb az_b_src 0 pulse(0 {vdd} {7*slot} {edge} {edge} {20*slot-edge} 4u)
vamp amp_src 0 pulse(0 {vdd} {8*slot} {edge} {edge} {18*slot-edge} 4u)
vampb amp_b_src 0 pulse({vdd} 0 {8*slot} {edge} {edge} {18*slot-edge} 4u)
raz az_src az 100
razb az_b_src az_b 100
ramp amp_src amp 100
rampb amp_b_src amp_b 100

* BIAS
* The OTA outputs of the bias see the OTA's own diode sizes.
xbias vdd 0 isrc_ota isnk_ota isrc bias_loop bias_loop holt_bias
xdiode_src isrc_ota isrc_ota 0 0 sg13_hv_nmos w=10u l=2u
xdiode_snk isnk_ota isnk_ota vdd vdd sg13_hv_pmos w=10u l=1u

* COMMON-MODE REFERENCE
vcm_source vcm_source 0 1.5
xr_vcm vcm_source vcm 0 rppd w=1u l=3.6u

* DIFFERENTIAL SOURCE
* Half the difference on each side, stepped at the excitation edge (slot 15) with a 2 ns edge
* and returned in slot 6 of the next frame. The differences are 0, +-0.56, +-0.37, +-0.18 V
* and, for the output limits, +-1.2 V. The reset levels carry 30 mV of integrator offset,
* which the double sampling must remove.
vdiff diff 0 pwl(0 0 1.125u 0 1.127u 0
+ 4.0u 0 4.002u 0 5.125u 0 5.127u 0.56
+ 8.0u 0.56 8.002u 0 9.125u 0 9.127u -0.56
+ 12.0u -0.56 12.002u 0 13.125u 0 13.127u 0.37
+ 16.0u 0.37 16.002u 0 17.125u 0 17.127u -0.37
+ 20.0u -0.37 20.002u 0 21.125u 0 21.127u 0.18
+ 24.0u 0.18 24.002u 0 25.125u 0 25.127u -0.18
+ 28.0u -0.18 28.002u 0 29.125u 0 29.127u 1.2
+ 32.0u 1.2 32.002u 0 33.125u 0 33.127u -1.2)
bintp intp 0 v = 1.52 + v(diff)/2
bintn intn 0 v = 1.49 - v(diff)/2
xrintp intp outp 0 rppd w=1u l=11.5u $ about 3 kohm, integrator output
xrintn intn outn 0 rppd w=1u l=11.5u

* GAIN STAGE
xstage outp outn vout vcm isrc az az_b amp amp_b 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd 0 holt_gain_stage
cload vout 0 5p

* C1 AND C2 OF MORE NETWORKS
* Held in amplify with vp at 1.5 V. An AC volt on outp draws j w C1 through the holding
* source, and one on vcm draws j w C2 through fb. C1 is read at gain code 16, at code 0
* and with each lower gain bit alone, for the model's gain code.
.subckt network_probe drive_c1 drive_c2 vdd low g0 g1 g2 g3 g4 g0_b g1_b g2_b g3_b g4_b
vquiet quiet 0 1.5
vhold hold 0 1.5
xnetwork drive_c1 quiet hold quiet quiet drive_c2 low vdd vdd low g0 g1 g2 g3 g4 g0_b g1_b g2_b g3_b g4_b vdd 0
+ holt_gain_network
.ends network_probe
vlow low 0 0
vdrive_c1 drive_c1 0 dc 1.5 ac 1
vdrive_c2 drive_c2 0 dc 1.5 ac 1
xprobe_c1 drive_c1 quiet_c1 vdd low low low low low vdd vdd vdd vdd vdd low network_probe
xprobe_c2 quiet_c2 drive_c2 vdd low low low low low vdd vdd vdd vdd vdd low network_probe
xprobe_code0 drive_c1 quiet_c1 vdd low low low low low low vdd vdd vdd vdd vdd network_probe
xprobe_bit0 drive_c1 quiet_c1 vdd low vdd low low low low low vdd vdd vdd vdd network_probe
xprobe_bit1 drive_c1 quiet_c1 vdd low low vdd low low low vdd low vdd vdd vdd network_probe
xprobe_bit2 drive_c1 quiet_c1 vdd low low low vdd low low vdd vdd low vdd vdd network_probe
xprobe_bit3 drive_c1 quiet_c1 vdd low low low low vdd low vdd vdd vdd low vdd network_probe
vquiet_c1 quiet_c1 0 1.5
vquiet_c2 quiet_c2 0 1.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CAPACITORS
ac lin 1 100k 100k
let c1_pf = mag(i(v.xprobe_c1.vhold)) / (2 * pi * 100k) * 1e12
let c2_pf = mag(i(v.xprobe_c2.vhold)) / (2 * pi * 100k) * 1e12
let c1_code0_pf = mag(i(v.xprobe_code0.vhold)) / (2 * pi * 100k) * 1e12
let c1_bit0_pf = mag(i(v.xprobe_bit0.vhold)) / (2 * pi * 100k) * 1e12
let c1_bit1_pf = mag(i(v.xprobe_bit1.vhold)) / (2 * pi * 100k) * 1e12
let c1_bit2_pf = mag(i(v.xprobe_bit2.vhold)) / (2 * pi * 100k) * 1e12
let c1_bit3_pf = mag(i(v.xprobe_bit3.vhold)) / (2 * pi * 100k) * 1e12
print c1_pf c2_pf c1_code0_pf c1_bit0_pf c1_bit1_pf c1_bit2_pf c1_bit3_pf

* FRAMES
save v(vout) v(outp) v(outn) v(vcm)
tran 1n 36u 0 2n
wrdata gain_stage.txt v(vout) v(outp) v(outn) v(vcm)
.endc
.end
