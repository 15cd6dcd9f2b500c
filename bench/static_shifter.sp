Static level shifter levels and delay

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* INPUT FROM A SEQUENCER REGISTER
* 2 ns edges behind 500 ohm, as the register outputs of the sequencer in the channel benches
vdrive drive 0 pwl(0 0 0.2u 0 0.202u {vddd} 2.2u {vddd} 2.202u 0)
rdrive drive in 500

xshift in out out_b vddd vdd 0 holt_static_shifter

* SWITCH GATES
* The self-test switches of holt_trim are the largest load on each output.
vplate plate 0 0.8
xgate_up plate out plate 0 sg13_hv_nmos w=4u l=0.45u
xgate_off plate out_b plate 0 sg13_hv_nmos w=2u l=0.45u

.tran 50p 4.2u

.control
set num_threads=1
save v(in) v(out) v(out_b) v(vdd) v(vddd)
run

* LEVELS
* Each output is compared with the rail it must sit on at the end of each half period.
let n = length(time)
let index = vector(n)
let found = 1
let norm_in = v(in) / v(vddd)
let norm_out = v(out) / v(vdd)
let norm_outb = 1 - v(out_b) / v(vdd)

let high_sample = vecmin(index + n * (time lt 2.1u))
let low_sample = vecmin(index + n * (time lt 4.1u))
let start_sample = vecmin(index + n * (time lt 0.1u))
let error_start = 0.5 * ((abs(norm_out[start_sample]) + abs(norm_outb[start_sample])) + abs(abs(norm_out[start_sample]) - abs(norm_outb[start_sample])))
let error_high = 0.5 * ((abs(1 - norm_out[high_sample]) + abs(1 - norm_outb[high_sample])) + abs(abs(1 - norm_out[high_sample]) - abs(1 - norm_outb[high_sample])))
let error_low = 0.5 * ((abs(norm_out[low_sample]) + abs(norm_outb[low_sample])) + abs(abs(norm_out[low_sample]) - abs(norm_outb[low_sample])))
let error_edges = 0.5 * ((error_high + error_low) + abs(error_high - error_low))
let error_worst = 0.5 * ((error_start + error_edges) + abs(error_start - error_edges))
let rail_error_mv = 1e3 * error_worst * v(vdd)[low_sample]

* EDGE TIMES
* As in the shifter bench, out_b is inverted so that all three waveforms rise through 0.5
* after 0.2 us and fall after 2.2 us. A missing crossing clears found.
foreach wave norm_in norm_out norm_outb
  let signal = $wave

  let inside = (time ge 0.15u) and (time le 2.1u)
  let first = vecmin(index + n * (1 - inside * (signal ge 0.5)))
  if first ge n
    let found = 0
    let first = 1
  end
  let before = first - 1
  if signal[before] ge 0.5
    let found = 0
  end
  let rise_$wave = time[before] + (0.5 - signal[before]) * (time[first] - time[before]) / (signal[first] - signal[before])

  let inside = (time ge 2.15u) and (time le 4.1u)
  let first = vecmin(index + n * (1 - inside * (signal le 0.5)))
  if first ge n
    let found = 0
    let first = 1
  end
  let before = first - 1
  if signal[before] le 0.5
    let found = 0
  end
  let fall_$wave = time[before] + (0.5 - signal[before]) * (time[first] - time[before]) / (signal[first] - signal[before])
end

* FIGURES
let rise_worst = 0.5 * ((rise_norm_out + rise_norm_outb) + abs(rise_norm_out - rise_norm_outb)) - rise_norm_in
let fall_worst = 0.5 * ((fall_norm_out + fall_norm_outb) + abs(fall_norm_out - fall_norm_outb)) - fall_norm_in
let delay_ns = 1e9 * 0.5 * ((rise_worst + fall_worst) + abs(rise_worst - fall_worst))

if found = 1
  echo "delay_ns = $&delay_ns"
  echo "rail_error_mv = $&rail_error_mv"
else
  echo "edge missing: no figures"
end
.endc

.end
