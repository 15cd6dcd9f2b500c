Gain stage over one frame, full-scale steps of both signs and none

.include $ROOT/ip/holt_gain_stage.sp

.param edge=3n
.param slot=125n

* SUPPLY
vsup vdd 0 {vdd}

* PHASES
* PWL sources behind 100 ohm stand in for the level shifters. The run starts in autozero, so that every node
* has a DC path for the operating point, and amp rises at slot 14.
vaz az_src 0 pwl(0 {vdd} {13*slot} {vdd} {13*slot+edge} 0)
vazb az_b_src 0 pwl(0 0 {13*slot} 0 {13*slot+edge} {vdd})
vamp amp_src 0 pwl(0 0 {14*slot} 0 {14*slot+edge} {vdd} {32*slot} {vdd} {32*slot+edge} 0)
vampb amp_b_src 0 pwl(0 {vdd} {14*slot} {vdd} {14*slot+edge} 0 {32*slot} 0 {32*slot+edge} {vdd})
raz az_src az 100
razb az_b_src az_b 100
ramp amp_src amp 100
rampb amp_b_src amp_b 100

* COMMON-MODE REFERENCE
vref ref 0 dc 1.5
xrref ref vcm 0 rppd w=1u l=3.8u $ about 1 kohm

* ONE STAGE PER STEP
* The reset levels carry 30 mV of integrator offset, which the double sampling must remove.
.subckt step_copy vdd vcm az az_b amp amp_b vout step=0.5
xbias vdd 0 isrc_ota isnk_ota isrc bias_loop bias_loop holt_bias
xdiode_src isrc_ota isrc_ota 0 0 sg13_hv_nmos w=10u l=2u $ OTA diode sizes
xdiode_snk isnk_ota isnk_ota vdd vdd sg13_hv_pmos w=10u l=1u
vintp intp 0 pwl(0 1.52 1875n 1.52 1895n {1.52 + step/2})
vintn intn 0 pwl(0 1.49 1875n 1.49 1895n {1.49 - step/2})
xrintp intp outp 0 rppd w=1u l=11.5u $ about 3 kohm, integrator output
xrintn intn outn 0 rppd w=1u l=11.5u
xstage outp outn vout vcm isrc az az_b amp amp_b 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd 0 holt_gain_stage $ gain code 16
cload vout 0 5p
.ends step_copy

xhigh vdd vcm az az_b amp amp_b vout_high step_copy step=0.5
xlow vdd vcm az az_b amp amp_b vout_low step_copy step=-0.5
xzero vdd vcm az az_b amp amp_b vout_zero step_copy step=0

.control
set num_threads=1
save v(vout_high) v(vout_low) v(vout_zero)
tran 1n 4u

linearize v(vout_high) v(vout_low) v(vout_zero)
let index = vector(length(time))

* SAMPLES AT THE END OF SLOT 31
let sample = 3875
let start = 1875
let high = v(vout_high)[sample]
let low = v(vout_low)[sample]
let zero = v(vout_zero)[sample]

* LAST EXIT FROM 1 MV AROUND THE SAMPLE
let window = (index ge start) & (index le sample)
let error_high = abs(v(vout_high) - high)
let error_low = abs(v(vout_low) - low)
let outside_high = window*(error_high gt 0.001)
let outside_low = window*(error_low gt 0.001)
let last = vecmax(outside_high*index)
if vecmax(outside_low*index) > last
  let last = vecmax(outside_low*index)
end

* REPORT
if abs(time[sample] - 3.875u) < 1p & abs(time[start] - 1.875u) < 1p & last > start
  let gain = (high - low)/1.0 $ the two steps differ by 1 V of outp - outn
  let offset = (zero - 1.5)*1000
  let settle = (time[last + 1] - time[start])*1e6
  echo stage_gain_v_per_v = $&gain
  echo offset_mv = $&offset
  echo settle_us = $&settle
else
  echo "ERROR: the time grid or the settling window is not as expected"
end
.endc

.end
