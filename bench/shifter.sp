Level shifter delay, skew and supply current

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* 250 KHZ INPUT THROUGH A KIT BUFFER
vdrive drive 0 pwl(0 0 0.2u 0 0.202u {vddd} 2.2u {vddd} 2.202u 0 4.2u 0 4.202u {vddd})
rdrive drive in_of_buf 100
xb out_of_buf in_of_buf vddd 0 sg13g2_buf_2

xshift out_of_buf out out_b vddd vdd 0 holt_shifter

* SWITCH GATES AND WIRING
vchannel channel 0 1.5
xgate_n channel out channel 0 sg13_hv_nmos w=40u l=0.5u        $ about 50 fF, NMOS side of the gates
xgate_p channel out_b channel vdd sg13_hv_pmos w=56u l=0.5u    $ about 50 fF, PMOS side of the gates
xc_out out 0 cparasitic c=20f
xc_out_b out_b 0 cparasitic c=20f

.tran 50p 4.15u

.control
set num_threads=1
save v(in_of_buf) v(out) v(out_b) v(vdd) v(vddd) i(vsupply) i(vlogic)
run

* EDGE TIMES
* Each waveform is scaled to its own supply, and out_b is inverted, so all three
* rise through 0.5 after 0.2 us and fall after 2.2 us. The crossing is interpolated
* between the two samples around it. A crossing that is missing, or a window that
* starts on the wrong side, clears found and no figure is printed.
let n = length(time)
let index = vector(n)
let found = 1
let norm_in = v(in_of_buf) / v(vddd)
let norm_out = v(out) / v(vdd)
let norm_outb = 1 - v(out_b) / v(vdd)

foreach wave norm_in norm_out norm_outb
  let signal = $wave

  let inside = (time ge 0.15u) and (time le 1.5u)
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

  let inside = (time ge 2.15u) and (time le 3.5u)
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
let rise_skew = abs(rise_norm_out - rise_norm_outb)
let fall_skew = abs(fall_norm_out - fall_norm_outb)
let skew_ns = 1e9 * 0.5 * ((rise_skew + fall_skew) + abs(rise_skew - fall_skew))

* One whole period from 0.1 us to 4.1 us, both supplies and the buffer included
let period = (time ge 0.1u) and (time le 4.1u)
let charge = integ((i(vsupply) + i(vlogic)) * period)
let ishift_ua = -1e6 * charge[n - 1] / 4u

if found = 1
  echo "delay_ns = $&delay_ns"
  echo "skew_ns = $&skew_ns"
  echo "ishift_ua = $&ishift_ua"
else
  echo "edge missing: no figures"
end
.endc

.end
