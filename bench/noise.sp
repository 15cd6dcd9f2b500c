HOLT output noise, an estimate from .noise in the amplify and autozero phases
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
.param sen_base=2p sen_pad=1p
vdc dc 0 0
xsensor exp exn sen dc 0 holt_sensor base={sen_base} pad_sen={sen_pad}

* CHANNEL
xchannel vdd vddd 0 rst az amp exh exl 0 0 0 0 0 0 0 0 0 0 0 0 vddd vcm vex exp exn sen vout holt_channel $ trim code 0, self-test off, gain code 16
cload vout 0 5p

* COMMON-MODE PROBE
* cm_probe reads the output common mode of the integrator without loading it, and the
* current source drives the sense node in one AC run only.
bcm_probe cm_probe 0 v='(v(xchannel.outp) + v(xchannel.outn))/2'
icm_drive 0 xchannel.xintegrator.sense dc 0 ac 0

* DC PATHS FOR THE HELD NODES
* In the amplify phase the OTA inputs and the amplifier inputs hold charge
* only. 10 GOhm across Cfb, from inn to outp, from vp to vcm and from vn to
* vout gives them an operating point, and its noise lies mostly below the band
* that the double sampling passes. The resistor on inn closes a differential
* path through inn below about 3 Hz, where the double sampling passes nothing.
* With one resistor from inn to each output instead, the operating point failed.
* Junction leakage at 125 C still lifts the held nodes by about 0.4 V through
* these resistors. With 1 TOhm to vcm instead, the operating point needed
* ngspice's transient fallback and the estimate moved by less than 1 %.
rhold_p sen xchannel.outn 10G
rhold_n xchannel.inn xchannel.outp 10G
rhold_vp xchannel.xgain.vp vcm 10G
rhold_vn xchannel.xgain.vn vout 10G

* HELD BIAS LINES OF THE OTA
* With rst low the OTA's tail, folding-source and CMFB-tail gates only hold what they took
* in the reset phase, so each needs a DC path here. 100 Mohm moves a line by under 5 mV
* with the junction leakage at 125 C, and its corner lies near 1 kHz, far below the band
* that the double sampling passes. It is noiseless because the circuit has no such path.
rhold_tail xchannel.xintegrator.xota.tail_gate xchannel.isrc_ota 100meg noisy=0
rhold_vbp xchannel.xintegrator.xota.vbp_held xchannel.xintegrator.xota.vbp 100meg noisy=0
rhold_isnk xchannel.xintegrator.xota.isnk_held xchannel.isnk_ota 100meg noisy=0

* OPERATING POINT
* The held loop closes through 10 GOhm, and with the OTA's extracted fingers merged
* ngspice's Newton, gmin and source stepping all failed at slow_hot. Its transient
* fallback stopped long before these nodes settle and left vout at the rail. 100 TOhm
* from every node to ground lets gmin stepping finish. It moves a held node by under
* 1 mV and adds a noise current 100 times below that of a hold resistor.
.option rshunt=1e14

* GAIN STAGE ALONE
* Two copies of the gain stage, each with its own bias and vcm resistor, fed from
* quiet integrator outputs at 1.5 V. One is held in amplify and gives the
* amplifier's own noise at vout. The other is held in autozero and gives the
* noise on vn and vp that is stored when autozero opens. The quiet outputs are ideal
* sources on purpose, because a source resistor would add its own noise to the
* amplifier's term and take it out of the integrator's.
.subckt stage_alone vout vdd az az_b amp amp_b
xbias vdd 0 isrc_ota isnk_ota isrc bias_loop bias_loop holt_bias
xdiode_src isrc_ota isrc_ota 0 0 sg13_hv_nmos w=10u l=2u $ OTA diode sizes
xdiode_snk isnk_ota isnk_ota vdd vdd sg13_hv_pmos w=10u l=1u
vcm_source vcm_source 0 1.5 ac 0
xr_vcm vcm_source vcm 0 rppd w=1u l=3.6u
vint int 0 1.5
xstage int int vout vcm isrc az az_b amp amp_b 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd 0 holt_gain_stage $ gain code 16
cload vout 0 5p
.ends stage_alone

vlow low 0 0
xalone_amp vout_amp vdd low vdd vdd low stage_alone
xalone_az vout_az vdd vdd low low vdd stage_alone
rhold_amp_vp xalone_amp.xstage.vp xalone_amp.vcm 10G
rhold_amp_vn xalone_amp.xstage.vn vout_amp 10G

* C1 AND C2 OF THE NETWORK
* One network in amplify with vp held at 1.5 V. An AC volt on outp draws
* j w C1 through the holding source, and one on vcm draws j w C2 through fb.
* The probe is at gain code 31, so c1 is the whole C1 array. The unselected trim units
* stay on vn at every code, and the stored sample reaches vout through all of them.
.subckt network_probe drive_c1 drive_c2 vdd low
vquiet quiet 0 1.5
vhold hold 0 1.5
xnetwork drive_c1 quiet hold quiet quiet drive_c2 low vdd vdd low vdd vdd vdd vdd vdd low low low low low vdd 0 holt_gain_network
.ends network_probe
vdrive_c1 drive_c1 0 dc 1.5 ac 0
vdrive_c2 drive_c2 0 dc 1.5 ac 0
xprobe_c1 drive_c1 quiet_c1 vdd low network_probe
xprobe_c2 quiet_c2 drive_c2 vdd low network_probe
vquiet_c1 quiet_c1 0 1.5
vquiet_c2 quiet_c2 0 1.5

* THERMOMETER
btemperature celsius 0 v=temper
rtemperature celsius 0 1G

.control
set num_threads=1
op

* CAPACITORS
alter vdrive_c1 acmag = 1
alter vdrive_c2 acmag = 1
ac lin 1 100k 100k
let c1 = mag(i(v.xprobe_c1.vhold)) / (2 * pi * 100k)
let c2 = mag(i(v.xprobe_c2.vhold)) / (2 * pi * 100k)
alter vdrive_c1 acmag = 0
alter vdrive_c2 acmag = 0

* SPECTRA
* Channel at vout, gain stage alone at its vout, and the stored difference of vn and vp.
noise v(vout) vcm_source dec 40 10 10g
noise v(vout_amp) v.xalone_amp.vcm_source dec 40 10 10g
noise v(xalone_az.xstage.vn, xalone_az.xstage.vp) v.xalone_az.vcm_source dec 40 10 10g

* COMMON-MODE TRANSFER
* The output common mode d reaches vout through c d in Vod. c_cm is c at 100 kHz.
alter icm_drive acmag = 1
ac dec 40 10 10g
let cm_transfer = v(vout)/v(cm_probe)
let cm_ratio = (v(xchannel.outp) - v(xchannel.outn))/v(cm_probe)
let c_cm = real(cm_ratio[160])
set cm_plot = $curplot
alter icm_drive acmag = 0
noise v(cm_probe) vcm_source dec 40 10 10g

* DOUBLE SAMPLING
* The samples are 18 slots apart (2.25 us), from the opening of autozero to the end of
* slot 31. The integrator is in both samples through one transfer, so its noise is weighted
* by 4 sin^2(pi f Td), which also removes its flicker noise. The amplifier's noise reaches
* the output sample through the amplify loop and the stored sample through the wider
* autozero loop. Each is weighted by 2 sin^2(pi f Td), which counts white noise once and
* cancels what is common to both samples at low frequency. The stored sample also holds
* the thermal noise of the autozero switches and is referred to vout by (C1 + C2) / C2.
* No term is a bound. The integrator term is the channel less the gain stage fed from
* quiet sources, and the other two drop the correlation of the two samples where the
* autozero and amplify transfers differ. ktc_uv is the switch part alone, for comparison.
setplot noise1
let double = 4 * sin(pi * frequency * 2.25u)^2
let single = 2 * sin(pi * frequency * 2.25u)^2
let integrator = integ((noise1.onoise_spectrum^2 - noise3.onoise_spectrum^2) * double)
let amplifier = integ(noise3.onoise_spectrum^2 * single)
let stored = integ(noise5.onoise_spectrum^2 * single)
let last = length(frequency) - 1
let referral = (ac1.c1 + ac1.c2) / ac1.c2
let noise_integrator_uv = sqrt(integrator[last]) * 1e6
let noise_amplifier_uv = sqrt(amplifier[last]) * 1e6
let noise_sampled_uv = referral * sqrt(stored[last]) * 1e6
let noise_uv = sqrt(integrator[last] + amplifier[last] + referral^2 * stored[last]) * 1e6
let c1_pf = ac1.c1 * 1e12
let c2_pf = ac1.c2 * 1e12
let kelvin = op1.v(celsius) + 273.15
let ktc_uv = sqrt(2 * 1.380649e-23 * kelvin * (ac1.c1 + ac1.c2)) / ac1.c2 * 1e6
print c1_pf c2_pf noise_amplifier_uv noise_sampled_uv ktc_uv
* A channel quieter at vout than its gain stage alone has lost its operating point, and
* then neither the integrator term nor the total is printed, so the row is not measured.
if integrator[last] >= 0
  print noise_integrator_uv noise_uv
else
  echo no noise_uv: the channel is quieter than its gain stage alone, its operating point is lost
end

* COMMON-MODE TERM
* The spectrum of d times the transfer from the sense node to vout, weighted as the
* integrator, with d of every origin taken through that transfer. Most of d is the noise
* of the bias of the OTA's folding sources (xnbp and xdbp), and the sense resistors add
* little to it. The term is a part of the integrator term, printed apart, and is not
* added to the total again.
setplot noise7
let double = 4 * sin(pi * frequency * 2.25u)^2
let common = integ(onoise_spectrum^2 * mag({$cm_plot}.cm_transfer)^2 * double)
let last = length(frequency) - 1
let noise_cm_uv = sqrt(common[last]) * 1e6
let c_cm = {$cm_plot}.c_cm
print noise_cm_uv c_cm

* SPECTRA FOR THE DATASHEET
setplot noise1
set wr_singlescale
set wr_vecnames
let channel_density = noise1.onoise_spectrum
let amplifier_density = noise3.onoise_spectrum
let stored_density = noise5.onoise_spectrum
wrdata noise.txt channel_density amplifier_density stored_density
.endc
.end
