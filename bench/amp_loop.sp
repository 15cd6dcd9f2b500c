Gain-stage amplifier loop gain in autozero and amplify
.include $ROOT/ip/holt_bias.sp
.include $ROOT/ip/holt_gain_network.sp

* One copy of the stage for each configuration, gain code and injection, so that
* a single AC run holds all twelve solutions of the double injection.
.subckt probe_copy vdd az az_b amp amp_b g0 g1 g2 g3 g4 g0_b g1_b g2_b g3_b g4_b vac=0 iac=0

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
xnet outp outn vp vn y vcm az az_b amp amp_b g0 g1 g2 g3 g4 g0_b g1_b g2_b g3_b g4_b vdd 0 holt_gain_network
cload y 0 5p

* vn and vp float in amplify, so these only set the operating point
rdcn y vn 10g
rdcp vcm vp 10g
.ends probe_copy

* SUPPLY AND STATIC PHASES
vsup vdd 0 {vdd}
vlo lo 0 0

* GAIN CODES
* Code 16 is the untrimmed ratio, and codes 0 and 31 put the fewest and the most C1 units on
* the integrator outputs. The unselected units stay on vn and vp through their vss tie, so the
* feedback factor hardly moves with the code, and the copies at both ends hold that.
xaz16v vdd vdd lo lo vdd lo lo lo lo vdd vdd vdd vdd vdd lo probe_copy vac=1
xaz16i vdd vdd lo lo vdd lo lo lo lo vdd vdd vdd vdd vdd lo probe_copy iac=1
xamp16v vdd lo vdd vdd lo lo lo lo lo vdd vdd vdd vdd vdd lo probe_copy vac=1
xamp16i vdd lo vdd vdd lo lo lo lo lo vdd vdd vdd vdd vdd lo probe_copy iac=1
xaz0v vdd vdd lo lo vdd lo lo lo lo lo vdd vdd vdd vdd vdd probe_copy vac=1
xaz0i vdd vdd lo lo vdd lo lo lo lo lo vdd vdd vdd vdd vdd probe_copy iac=1
xamp0v vdd lo vdd vdd lo lo lo lo lo lo vdd vdd vdd vdd vdd probe_copy vac=1
xamp0i vdd lo vdd vdd lo lo lo lo lo lo vdd vdd vdd vdd vdd probe_copy iac=1
xaz31v vdd vdd lo lo vdd vdd vdd vdd vdd vdd lo lo lo lo lo probe_copy vac=1
xaz31i vdd vdd lo lo vdd vdd vdd vdd vdd vdd lo lo lo lo lo probe_copy iac=1
xamp31v vdd lo vdd vdd lo vdd vdd vdd vdd vdd lo lo lo lo lo probe_copy vac=1
xamp31i vdd lo vdd vdd lo vdd vdd vdd vdd vdd lo lo lo lo lo probe_copy iac=1

.control
set num_threads=1
ac dec 40 1 1g

* MIDDLEBROOK DOUBLE INJECTION
foreach cfg az16 amp16 az0 amp0 az31 amp31
  let tv_{$cfg} = -v(x{$cfg}v.x)/v(x{$cfg}v.y)
  let ti_{$cfg} = (1 + i(v.x{$cfg}i.vinj))/(-i(v.x{$cfg}i.vinj))
  let t_{$cfg} = (tv_{$cfg}*ti_{$cfg} - 1)/(tv_{$cfg} + ti_{$cfg} + 2)
end

* FIRST 0 DB CROSSING OF EACH LOOP
let found = 1
foreach cfg az16 amp16 az0 amp0 az31 amp31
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
foreach cfg az16 amp16 az0 amp0 az31 amp31
  let start = real(t_{$cfg}[0])
  if start < 0
    let found = 0
  end
end

* REPORT
* pm_deg is the worst of the six loops, the other figures are those of code 16.
if found > 0
  let pm = 1000
  foreach cfg az16 amp16 az0 amp0 az31 amp31
    let fu_mhz = fu_{$cfg}/1e6
    let margin = pm_{$cfg}
    echo "$cfg: margin $&margin deg at $&fu_mhz MHz"
    if margin < pm
      let pm = margin
    end
  end
  let pm_code0 = pm_az0
  if pm_amp0 < pm_code0
    let pm_code0 = pm_amp0
  end
  let pm_code31 = pm_az31
  if pm_amp31 < pm_code31
    let pm_code31 = pm_amp31
  end
  let dc_gain = db(t_az16[0])
  let gbw = fu_az16/1e6
  echo pm_deg = $&pm
  echo pm_code0_deg = $&pm_code0
  echo pm_code31_deg = $&pm_code31
  echo dc_gain_db = $&dc_gain
  echo gbw_mhz = $&gbw
else
  echo "ERROR: a loop gain has no 0 dB crossing or starts inverted"
end
.endc

.end
