HOLT integrator OTA, differential and common-mode loop gain in the four frame loads
.include $ROOT/ip/holt_bias.sp
.include $ROOT/ip/holt_switches.sp
.include $ROOT/ip/holt_caps.sp
.include $ROOT/ip/holt_trim.sp
.include $ROOT/ip/holt_ota.sp
.include $ROOT/ip/holt_gain_network.sp
.include $ROOT/ip/holt_amp.sp
.include $ROOT/ip/holt_gain_stage.sp

.param dcap=0

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vexsrc vex_src 0 1.65
xrvex vex_src vex 0 rppd w=2u l=7.5u $ 1 kohm
vcmsrc vcm_src 0 1.5
xrvcm vcm_src vcm 0 rppd w=2u l=7.5u $ 1 kohm

* BIAS
xbias vdd 0 isrc isnk isrc_amp bias_loop bias_loop holt_bias

* PHASE CONTROLS
* Static levels, set for each load in the control section.
vrst rst_src 0 0
vrstb rstb_src 0 0
vexh exh_src 0 0
vexhb exhb_src 0 0
vexl exl_src 0 0
vexlb exlb_src 0 0
xrrst rst_src rst 0 rppd w=2u l=7.5u
xrrstb rstb_src rst_b 0 rppd w=2u l=7.5u
xrexh exh_src exh 0 rppd w=2u l=7.5u
xrexhb exhb_src exh_b 0 rppd w=2u l=7.5u
xrexl exl_src exl 0 rppd w=2u l=7.5u
xrexlb exlb_src exl_b 0 rppd w=2u l=7.5u

* SENSOR
csp exp inp {2p+dcap}
csn exn inp {2p-dcap}
cpadp exp 0 1p
cpadn exn 0 1p
cpads inp 0 1p

* INTEGRATOR
* holt_integrator is built here from its three leaves so that both loops can be opened.
xswitches inp inn outp outn exp exn refp refn vex vdd 0 rst rst_b exh exh_b exl exl_b holt_switches
xcaps inp inn outp outn sense 0 holt_caps
xtrim inp refp refn 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 vdd 0 holt_trim $ code 0, self-test off
xota ota_inp ota_inn outp outn senp senn vcm isrc isnk vdd 0 rst rst_b holt_ota

* DIFFERENTIAL BREAK AT THE OTA INPUTS
* Cfb feeds inp from outn alone and inn sees only the output common mode, so the two
* halves differ and an antisymmetric injection would also drive the common mode. In the
* amplify loads the differential feedback enters at inp alone, and a Tian break there,
* with inn and the common-mode loop closed, reads it whole. In the reset loads each
* output closes on its own input, so a break at inp alone reads about 0 dB through the
* loop that stays closed at inn. There both inputs are broken and read as one two-port.
vbrp ota_inp inp dc 0 ac 0
vbrn ota_inn inn dc 0 ac 0
ibrp 0 inp dc 0 ac 0
ibrn 0 inn dc 0 ac 0

* COMMON-MODE BREAK AT THE SENSE NODE
* Every path of the common-mode feedback passes through sense, so one Tian break there
* reads that loop with the differential loop closed.
vbcp senp sense dc 0 ac 0
vbcn senn sense dc 0 ac 0
ibcp 0 sense dc 0 ac 0
ibcn 0 sense dc 0 ac 0

* GAIN STAGE
* In autozero during the reset loads and in amplify during the others.
vaz az_src 0 0
vazb azb_src 0 0
vamp amp_src 0 0
vampb ampb_src 0 0
xraz az_src az 0 rppd w=2u l=7.5u
xrazb azb_src az_b 0 rppd w=2u l=7.5u
xramp amp_src amp 0 rppd w=2u l=7.5u
xrampb ampb_src amp_b 0 rppd w=2u l=7.5u
xgain outp outn vout vcm isrc_amp az az_b amp amp_b g0 g1 g2 g3 g4 g0_b g1_b g2_b g3_b g4_b vdd 0 holt_gain_stage
cload vout 0 5p

* GAIN CODE
* Code 16 unless a run sets gain_code. C1 on each output is 3.5 pF + code x 31.25 fF.
.param gain_code=16
.func gain_bit(k) {floor(gain_code/2^k) - 2*floor(gain_code/2^(k+1))}
vg0 g0 0 {vdd*gain_bit(0)}
vg1 g1 0 {vdd*gain_bit(1)}
vg2 g2 0 {vdd*gain_bit(2)}
vg3 g3 0 {vdd*gain_bit(3)}
vg4 g4 0 {vdd*gain_bit(4)}
vg0b g0_b 0 {vdd*(1 - gain_bit(0))}
vg1b g1_b 0 {vdd*(1 - gain_bit(1))}
vg2b g2_b 0 {vdd*(1 - gain_bit(2))}
vg3b g3_b 0 {vdd*(1 - gain_bit(3))}
vg4b g4_b 0 {vdd*(1 - gain_bit(4))}

* DC PATHS FOR FLOATING NODES
* In the amplify loads the OTA inputs are held by capacitors only. 1 Gohm across Cfb
* sets inp at its reset level, and 2 Gohm from inn to each output does the same for inn
* while feeding it only the output common mode, as Ck does. A single resistor from inn to
* outp would close a differential loop through inn below 100 Hz. With 10 Gohm and 20 Gohm
* the junction leakage at 125 C lifted the inputs by 0.4 V, the operating point of the
* amplify loads failed at slow_hot and left Vod at 0.85 V. 10 Gohm to ground holds
* floating plates. 1 Tohm conducts no more than the solver gmin, which moved the inputs
* by 0.1 V and stalled the operating point.
rdcp inp outn 1g
rdcnp inn outp 2g
rdcnn inn outn 2g
rflp exp 0 10g
rfln exn 0 10g
rflrp refp 0 10g
rflrn refn 0 10g
rdcvp xgain.vp vcm 10g
rdcvn xgain.vn vout 10g

* HELD BIAS LINES
* In the amplify loads the OTA's tail, folding-source and CMFB-tail gates hold their
* reset-phase voltages, so 100 Mohm to each diode gives them an operating point and
* leaves them open in the band of the loops.
rhold_tail xota.tail_gate isrc 100meg
rhold_vbp xota.vbp_held xota.vbp 100meg
rhold_isnk xota.isnk_held isnk 100meg


.control
set num_threads=1
setplot const
let pm_diff_worst = 1000
let pm_cm_worst = 1000
let misses_diff = 0
let misses_cm = 0
let gain_reset = 0
let vddv = 0
op
let const.vddv = v(vdd)

* LOADS
* 0 reset, plates driven (exl)   1 reset, plates floating
* 2 amplify, plates floating     3 amplify, plates driven (exh)
foreach state 0 1 2 3
  let rstv = 0
  let exhv = 0
  let exlv = 0
  if $state = 0
    let rstv = const.vddv
    let exlv = const.vddv
  end
  if $state = 1
    let rstv = const.vddv
  end
  if $state = 3
    let exhv = const.vddv
  end
  alter vrst dc = $&rstv
  alter vrstb dc = $&const.vddv - $&rstv
  alter vexh dc = $&exhv
  alter vexhb dc = $&const.vddv - $&exhv
  alter vexl dc = $&exlv
  alter vexlb dc = $&const.vddv - $&exlv
  let azv = rstv
  alter vaz dc = $&azv
  alter vazb dc = $&const.vddv - $&azv
  alter vamp dc = $&const.vddv - $&azv
  alter vampb dc = $&azv

* DIFFERENTIAL LOOP
* One unit injection at a time: voltage at inp, current at inp, and in reset also voltage
* and current at inn. Column j of Pv holds the gate voltages for a voltage at port j,
* and columns j of Pi and Q the gate currents and gate voltages for a current at port j.
* Tian's 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) then becomes (1 + T)^-1 = Pv + Q Pi Q^-1
* for the two ports, which keeps det(1 + T) zero at the closed-loop poles. In reset the
* differential loop is the eigenvalue of T with the larger gain, which belongs to the
* smaller eigenvalue of P = Pv + Q Pi Q^-1.
  foreach loop 0 1
    if $loop = 0
      alter @vbrp[acmag] = 1
      ac dec 20 10 10g
      let pv11 = v(ota_inp)
      let pv21 = v(ota_inn)
      set plot_v1 = $curplot
      alter @vbrp[acmag] = 0
      if $state < 2
        alter @vbrn[acmag] = 1
        ac dec 20 10 10g
        let pv12 = v(ota_inp)
        let pv22 = v(ota_inn)
        set plot_v2 = $curplot
        alter @vbrn[acmag] = 0
        alter @ibrn[acmag] = 1
        ac dec 20 10 10g
        let pi12 = -i(vbrp)
        let pi22 = -i(vbrn)
        let q12 = v(ota_inp)
        let q22 = v(ota_inn)
        set plot_i2 = $curplot
        alter @ibrn[acmag] = 0
      end
      alter @ibrp[acmag] = 1
      ac dec 20 10 10g
      let pi11 = -i(vbrp)
      let pi21 = -i(vbrn)
      let q11 = v(ota_inp)
      let q21 = v(ota_inn)
      alter @ibrp[acmag] = 0
      if $state < 2
        let pi12 = {$plot_i2}.pi12
        let pi22 = {$plot_i2}.pi22
        let q12 = {$plot_i2}.q12
        let q22 = {$plot_i2}.q22
        let r11 = q11*pi11 + q12*pi21
        let r12 = q11*pi12 + q12*pi22
        let r21 = q21*pi11 + q22*pi21
        let r22 = q21*pi12 + q22*pi22
        let qdet = q11*q22 - q12*q21
        let p11 = {$plot_v1}.pv11 + (r11*q22 - r12*q21)/qdet
        let p12 = {$plot_v2}.pv12 + (r12*q11 - r11*q12)/qdet
        let p21 = {$plot_v1}.pv21 + (r21*q22 - r22*q21)/qdet
        let p22 = {$plot_v2}.pv22 + (r22*q11 - r21*q12)/qdet
        let half_trace = (p11 + p22)/2
        let root = sqrt(half_trace*half_trace - (p11*p22 - p12*p21))
        let mu_plus = half_trace + root
        let mu_minus = half_trace - root
        let pick = mag(mu_plus) lt mag(mu_minus)
        let tloop = 1/(pick*mu_plus + (1 - pick)*mu_minus) - 1
        let tother = 1/(pick*mu_minus + (1 - pick)*mu_plus) - 1
      else
        let tloop = 1/({$plot_v1}.pv11 + pi11) - 1
      end

* COMMON-MODE LOOP, SINGLE-PORT TIAN
    else
      alter @vbcp[acmag] = 1
      alter @vbcn[acmag] = 1
      ac dec 20 10 10g
      let tv = -2*v(sense)/(v(senp) + v(senn))
      set vplot = $curplot
      alter @vbcp[acmag] = 0
      alter @vbcn[acmag] = 0
      alter @ibcp[acmag] = 1
      alter @ibcn[acmag] = 1
      ac dec 20 10 10g
      let iforward = -(i(vbcp) + i(vbcn))
      alter @ibcp[acmag] = 0
      alter @ibcn[acmag] = 0
      let ti = (2 - iforward)/iforward
      let tv = {$vplot}.tv
      let tloop = (tv*ti - 1)/(tv + ti + 2)
    end

* UNITY-GAIN CROSSING
* The phase starts at 0 for negative feedback; a loop that starts near 180 degrees is
* positive feedback and is moved to -180, so its margin comes out negative. A loop
* whose gain is below one at 10 Hz does not regulate. Positive feedback that has
* latched the outputs against a rail looks like that, so it gets a margin of -180 deg.
    let tmag = mag(tloop)
    let tphase = 180/pi*cph(tloop)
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
    let marked = crossing*index + crossing - 1
    let k = vecmax(marked)
    let tlow = tmag[0]
    if (k ge 0) and (tlow > 1)
      let m0 = log10(tmag[k])
      let m1 = log10(tmag[k+1])
      let x = m0/(m0 - m1)
      let fu = 10^(log10(freq[k]) + x*(log10(freq[k+1]) - log10(freq[k])))
      let pm = 180 + tphase[k] + x*(tphase[k+1] - tphase[k])
      echo load $state loop $loop: low-frequency gain $&tlow, crossing $&fu Hz, margin $&pm deg
      if $loop = 0
        if $state < 2
          let other = mag(tother[k])
          echo load $state loop $loop: the other eigenvalue has gain $&other at the crossing
        end
        if $state = 0
          let const.gain_reset = tlow
        end
        if pm < const.pm_diff_worst
          let const.pm_diff_worst = pm
        end
      else
        if pm < const.pm_cm_worst
          let const.pm_cm_worst = pm
        end
      end
    else
      if tlow < 1
        let pm = -180
        echo load $state loop $loop: low-frequency gain $&tlow, below one, the loop does not regulate, margin $&pm deg
        if $loop = 0
          if pm < const.pm_diff_worst
            let const.pm_diff_worst = pm
          end
        else
          if pm < const.pm_cm_worst
            let const.pm_cm_worst = pm
          end
        end
      else
        echo load $state loop $loop: no unity-gain crossing up to 10 GHz, low-frequency gain $&tlow
        if $loop = 0
          let const.misses_diff = const.misses_diff + 1
        else
          let const.misses_cm = const.misses_cm + 1
        end
      end
    end
  end
end

* FIGURES
* A loop whose gain stays above one up to 10 GHz leaves its figure unprinted, which
* fails its row.
* dc_gain_db is the differential loop gain at 10 Hz in load 0, where the reset
* switches close unity feedback, so it equals the OTA gain under its real load.
setplot const
if misses_diff = 0
  let dc_gain = 20*log10(gain_reset)
  echo "pm_deg = $&pm_diff_worst"
  echo "dc_gain_db = $&dc_gain"
else
  echo differential loop: $&misses_diff loads without a crossing, pm_deg not printed
end
if misses_cm = 0
  echo "pm_cm_deg = $&pm_cm_worst"
else
  echo common-mode loop: $&misses_cm loads without a crossing, pm_cm_deg not printed
end
.endc

.end
