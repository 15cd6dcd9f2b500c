HOLT bias generator, loop gain of its reference loop

* SUPPLY
vsup vdd 0 {vdd}

* BIAS, ITS LOOP OPEN AT THE FOLLOWER'S GATE
* Tian's double injection: vbreak in series from the compensated node to the gate,
* ibreak into the compensated node.
xbias vdd 0 isrc_ota isnk_ota isrc_amp loop_node loop_gate holt_bias
vbreak loop_gate loop_node dc 0 ac 0
ibreak 0 loop_node dc 0 ac 0

* LOADS
* The diodes of the OTA's and the amplifier's bias inputs, with the meters that read their currents.
vmeter_ota isrc_ota load_ota dc 0
vmeter_sink load_sink isnk_ota dc 0
vmeter_amp isrc_amp load_amp dc 0
xdiode_ota load_ota load_ota 0 0 sg13_hv_nmos w=10u l=2u
xdiode_sink load_sink load_sink vdd vdd sg13_hv_pmos w=10u l=1u
xdiode_amp load_amp load_amp 0 0 sg13_hv_nmos w=10u l=2u ng=2

.control
set num_threads=1
setplot const
let started = 0
op
let isrc_ota_ua = i(vmeter_ota) * 1e6
let isnk_ota_ua = i(vmeter_sink) * 1e6
let isrc_amp_ua = i(vmeter_amp) * 1e6
echo "isrc_ota_ua = $&isrc_ota_ua"
echo "isnk_ota_ua = $&isnk_ota_ua"
echo "isrc_amp_ua = $&isrc_amp_ua"
let const.started = (isrc_ota_ua gt 1) and (isnk_ota_ua gt 1) and (isrc_amp_ua gt 1)

* DOUBLE INJECTION
alter vbreak acmag = 1
ac dec 20 1 10g
let tv = -v(loop_node) / v(loop_gate)
set vplot = $curplot
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 20 1 10g
let iforward = -i(vbreak)
let ti = (1 - iforward) / iforward
let tv = {$vplot}.tv
let tloop = (tv * ti - 1) / (tv + ti + 2)

* UNITY-GAIN CROSSING
* The phase starts at 0 for negative feedback. A loop whose gain starts near 180 degrees
* is positive feedback and gets a negative margin, and one whose gain is below one at
* 1 Hz does not regulate and gets -180 deg.
let tmag = mag(tloop)
let tphase = 180 / pi * cph(tloop)
if tphase[0] > 90
  let tphase = tphase - 360
end
let freq = real(frequency)
let npoints = length(tmag)
let nlast = npoints - 2
let below = tmag[0,nlast]
let above = tmag[1,nlast+1]
let index = vector(nlast+1)
let crossing = (below ge 1) and (above lt 1)
let marked = crossing * index + crossing - 1
let k = vecmax(marked)
let tlow = tmag[0]
let dc_gain_db = 20 * log10(tlow)
echo "dc_gain_db = $&dc_gain_db"
if const.started = 0
  echo bias outputs under 1 uA, the reference did not start, pm_deg not printed
else
  if tlow < 1
    let pm = -180
    echo "pm_deg = $&pm"
  else
    if k ge 0
      let m0 = log10(tmag[k])
      let m1 = log10(tmag[k+1])
      let x = m0 / (m0 - m1)
      let fu = 10^(log10(freq[k]) + x * (log10(freq[k+1]) - log10(freq[k])))
      let pm = 180 + tphase[k] + x * (tphase[k+1] - tphase[k])
      let crossing_mhz = fu / 1e6
      echo "crossing_mhz = $&crossing_mhz"
      echo "pm_deg = $&pm"
    else
      echo no unity-gain crossing up to 10 GHz, pm_deg not printed
    end
  end
end
.endc
.end
