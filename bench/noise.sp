HOLT output noise, estimated from .noise in the amplify phase plus sampled kT/C
.include $ROOT/ip/holt_integrator.sp
.include $ROOT/ip/holt_gain_stage.sp
.include $ROOT/ip/holt_channel.sp
.include $ROOT/bench/sensor.sp

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCES THROUGH 1 KOHM OF RPPD
vex_source vex_source 0 1.65
xr_vex vex_source vex 0 rppd w=1u l=3.6u
vcm_source vcm_source 0 1.5 ac 0
xr_vcm vcm_source vcm 0 rppd w=1u l=3.6u

* PHASES HELD IN SLOT 20
* Amplify with the plates excited, the state in which the output is sampled.
vrst rst 0 0
vaz az 0 0
vamp amp 0 {vddd}
vexh exh 0 {vddd}
vexl exl 0 0

* SENSOR AT DC = 0
vdc dc 0 0
xsensor exp exn sen dc 0 holt_sensor

* CHANNEL
xchannel vdd vddd 0 rst az amp exh exl vcm vex exp exn sen vout holt_channel
cload vout 0 5p

* DC PATHS FOR THE HELD NODES
* In the amplify phase the OTA inputs and the amplifier inputs hold charge
* only. 10 GOhm across each feedback capacitor, from vp to vcm and from vn to
* vout gives them an operating point, and its noise lies mostly below the band
* that the double sampling passes. Junction leakage at 125 C still lifts the
* held nodes by about 0.4 V through these resistors. With 1 TOhm to vcm
* instead, the operating point needed ngspice's transient fallback and the
* estimate moved by less than 1 %.
rhold_p sen xchannel.outn 10G
rhold_n xchannel.inn xchannel.outp 10G
rhold_vp xchannel.xgain.vp vcm 10G
rhold_vn xchannel.xgain.vn vout 10G

* THERMOMETER
btemperature celsius 0 v=temper
rtemperature celsius 0 1G

.control
set num_threads=1
op
let sampled = 2 * 1.380649e-23 * (v(celsius) + 273.15) * (4p + 2p) / (2p * 2p)
noise v(vout) vcm_source dec 40 10 10g

* CDS AND SAMPLED NOISE
* The two samples are 18 slots apart (2.25 us), so the continuous-time noise
* at vout is weighted by 4 sin^2(pi f Td), which also removes the flicker
* noise. The weighting also doubles the amplifier's own white noise, which
* reaches the output sample only once, so the estimate is high. The charge
* sampled when autozero opens adds kT (C1 + C2) / C2^2 on each amplifier
* input, with C1 = 4 pF and C2 = 2 pF.
setplot noise1
let weighted = onoise_spectrum^2 * 4 * sin(pi * frequency * 2.25u)^2
let cds = integ(weighted)
let total = cds[length(cds) - 1] + op1.sampled
let noise_cds_uv = sqrt(cds[length(cds) - 1]) * 1e6
let noise_sampled_uv = sqrt(op1.sampled) * 1e6
let noise_uv = sqrt(total) * 1e6
print noise_cds_uv noise_sampled_uv noise_uv
.endc
.end
