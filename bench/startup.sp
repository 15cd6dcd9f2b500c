Bias generator start-up on a supply ramp
.include $ROOT/ip/holt_ota.sp
.include $ROOT/ip/holt_caps.sp
.include $ROOT/ip/holt_amp.sp

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 10
vramp ramp_length 0 dc {ramp_us}                 $ carries the ramp length into the control block

vmeter_bias vdd vdd_bias dc 0
xbias vdd_bias 0 isrc_ota isnk_ota isrc_amp bias_loop bias_loop holt_bias

* LOADS: THE OTA WITH ITS CAPACITORS, AND THE AMPLIFIER
* Their inputs sit at vcm, so only their bias inputs matter here.
vcm_source vcm_source 0 1.5
xr_vcm vcm_source vcm 0 rppd w=1u l=3.6u
vmeter_ota isrc_ota load_ota dc 0
vmeter_sink load_sink isnk_ota dc 0
xota vcm vcm outp outn sense sense vcm load_ota load_sink vdd 0 vdd 0 holt_ota $ held lines following, as in reset
xcaps vcm vcm outp outn sense 0 holt_caps  $ its capacitors and common-mode sense network
vmeter_amp isrc_amp load_amp dc 0
xamp vcm vcm vout load_amp vdd 0 holt_amp
cload vout 0 5p

.tran 20n {ramp_us*1u + 40u}

.control
set num_threads=1
save i(vmeter_ota) i(vmeter_amp) i(vmeter_sink) i(vmeter_bias) v(ramp_length)
run

let ramp_end = v(ramp_length)[0] * 1e-6
let stop = time[length(time) - 1]
let tail = time ge (stop - 2e-6)
let started = 1
let settled = ramp_end

* FINAL VALUES AND SETTLING
* An output that ends below 1 uA never started. Otherwise the last sample outside
* its 5% band marks the time it settled. An output already inside its band when
* the ramp ends counts as zero.
foreach output vmeter_ota vmeter_amp vmeter_sink
  let current = i($output)
  let final = mean(current * tail) / mean(tail)
  if final < 1e-6
    let started = 0
    echo "no start: $output ends at $&final A"
  else
    let outside = (current gt 1.05 * final) or (current lt 0.95 * final)
    let last_outside = vecmax(time * outside)
    if last_outside > settled
      let settled = last_outside
    end
  end
end

let isrc_ota_ua = 1e6 * mean(i(vmeter_ota) * tail) / mean(tail)
let isrc_amp_ua = 1e6 * mean(i(vmeter_amp) * tail) / mean(tail)
let isnk_ota_ua = 1e6 * mean(i(vmeter_sink) * tail) / mean(tail)
let ibias_ua = 1e6 * mean(i(vmeter_bias) * tail) / mean(tail)
echo "isrc_ota_ua = $&isrc_ota_ua"
echo "isrc_amp_ua = $&isrc_amp_ua"
echo "isnk_ota_ua = $&isnk_ota_ua"
echo "ibias_ua = $&ibias_ua"

if started = 1
  let startup_us = (settled - ramp_end) * 1e6
  echo "startup_us = $&startup_us"
end
.endc

.end
