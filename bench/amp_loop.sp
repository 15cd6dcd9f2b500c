Gain-stage amplifier loop gain in autozero and amplify
.include $ROOT/ip/holt_bias.sp
.include $ROOT/ip/holt_gain_network.sp

* One copy of the stage for each configuration and each injection, so that
* a single AC run holds all four solutions of the double injection.
.subckt probe_copy vdd az az_b amp amp_b vac=0 iac=0

* BIAS
* The OTA outputs of holt_bias see the OTA's own diode sizes.
xbias vdd 0 isrc_ota isnk_ota isrc bias_loop bias_loop holt_bias
xdiode_src isrc_ota isrc_ota 0 0 sg13_hv_nmos w=10u l=2u
xdiode_snk isnk_ota isnk_ota vdd vdd sg13_hv_pmos w=10u l=1u

* INTEGRATOR OUTPUTS AT REST
vint int 0 dc 1.5
xrintp int outp 0 rppd w=1u l=11.5u $ about 3 kohm, integrator output
xrintn int outn 0 rppd w=1u l=11.5u

* COMMON-MODE REFERENCE
vref ref 0 dc 1.5
xrref ref vcm 0 rppd w=1u l=3.8u $ about 1 kohm

* AMPLIFIER, BROKEN AT ITS OUTPUT PIN
xamp vp vn x isrc vdd 0 holt_amp
vinj y x dc 0 ac {vac}
iinj 0 x dc 0 ac {iac}

* NETWORK AND SAMPLING LOAD
xnet outp outn vp vn y vcm az az_b amp amp_b vdd 0 holt_gain_network
cload y 0 5p

* vn and vp float in amplify, so these only set the operating point
rdcn y vn 10g
rdcp vcm vp 10g
.ends probe_copy

* SUPPLY AND STATIC PHASES
vsup vdd 0 {vdd}
vlo lo 0 0

xazv vdd vdd lo lo vdd probe_copy vac=1
xazi vdd vdd lo lo vdd probe_copy iac=1
xampv vdd lo vdd vdd lo probe_copy vac=1
xampi vdd lo vdd vdd lo probe_copy iac=1

.control
set num_threads=1
ac dec 40 1 1g

* MIDDLEBROOK DOUBLE INJECTION
let tv_az = -v(xazv.x)/v(xazv.y)
let ti_az = (1 + i(v.xazi.vinj))/(-i(v.xazi.vinj))
let t_az = (tv_az*ti_az - 1)/(tv_az + ti_az + 2)
let tv_amp = -v(xampv.x)/v(xampv.y)
let ti_amp = (1 + i(v.xampi.vinj))/(-i(v.xampi.vinj))
let t_amp = (tv_amp*ti_amp - 1)/(tv_amp + ti_amp + 2)

* FIRST 0 DB CROSSING OF EACH LOOP
let found = 1
foreach cfg az amp
  let mag = db(t_{$cfg})
  let ph = 180/pi*cph(t_{$cfg})
  let n = length(mag)
  let hit = -1
  let k = 0
  while k < n - 1
    if hit < 0 & mag[k] >= 0 & mag[k+1] < 0
      let hit = k
    end
    let k = k + 1
  end
  if hit < 0
    let found = 0
  else
    let frac = mag[hit]/(mag[hit] - mag[hit+1])
    let lf0 = log10(real(frequency[hit]))
    let lf1 = log10(real(frequency[hit+1]))
    let fu_{$cfg} = 10^(lf0 + frac*(lf1 - lf0))
    let pm_{$cfg} = 180 + ph[hit] + frac*(ph[hit+1] - ph[hit])
  end
end

* A loop that starts near 180 degrees is positive feedback, and its margin means nothing.
if real(t_az[0]) < 0 | real(t_amp[0]) < 0
  let found = 0
end

* REPORT
if found > 0
  let pm = pm_az
  if pm_amp < pm_az
    let pm = pm_amp
  end
  let dc_gain = db(t_az[0])
  let gbw = fu_az/1e6
  let fu_amp_mhz = fu_amp/1e6
  echo "autozero: margin $&pm_az deg at $&gbw MHz"
  echo "amplify: margin $&pm_amp deg at $&fu_amp_mhz MHz"
  echo pm_deg = $&pm
  echo dc_gain_db = $&dc_gain
  echo gbw_mhz = $&gbw
else
  echo "ERROR: a loop gain has no 0 dB crossing or starts inverted"
end
.endc

.end
