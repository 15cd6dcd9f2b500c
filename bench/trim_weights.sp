HOLT trim array alone, charge put on inp by each bit and the self-test capacitor in one excitation step
* holt_switches drives refp and refn from its own schematic. Sign-off puts the listed
* cell's netlist in place of its schematic.
.include $ROOT/ip/holt_switches.sp
.include $ROOT/ip/holt_trim.sp

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vex_source vex_source 0 1.65
xr_vex vex_source vex 0 rppd w=1u l=3.6u
vcm vcm 0 1.5

* SUMMING NODE
* An ideal integrator holds inp at the output common mode, where the reset leaves it, and
* gathers the charge of every edge on cint. The charge is read off cint, because an
* integral of a source current lost 2.3 % of bit 0 between the time steps of an edge.
vsum sum_ref 0 1.5
esum sum_out 0 sum_ref inp 1e6
cint inp sum_out 1p
rint inp sum_out 1e12

* REFERENCE DRIVERS
* Reset is off, and exp and exn carry the bench sensor's plates and pads.
xswitches inp vcm vcm vcm exp exn refp refn vex vdd 0 0 vdd exh exh_b exl exl_b holt_switches
cexp exp 0 3p
cexn exn 0 3p

* PLATE PHASES
* Slots of 500 ns. The plates rest (exl) until 100 ns into a slot, are excited (exh) from
* 110 ns to 300 ns and rest again from 310 ns.
vexl exl 0 pwl(0 {vdd} 100n {vdd} 102n 0 310n 0 312n {vdd} 500n {vdd}) r=0
vexlb exl_b 0 pwl(0 0 100n 0 102n {vdd} 310n {vdd} 312n 0 500n 0) r=0
vexh exh 0 pwl(0 0 110n 0 112n {vdd} 300n {vdd} 302n 0 500n 0) r=0
vexhb exh_b 0 pwl(0 {vdd} 110n {vdd} 112n 0 300n 0 302n {vdd} 500n {vdd}) r=0

* SELECTS
* Slot 0 runs code 0, slots 1 to 6 select bits 0 to 5 alone, slot 7 the raising and
* slot 8 the lowering self-test. A select changes only while the plates rest.
vt0 t0 0 pwl(0 0 520n 0 522n {vdd} 980n {vdd} 982n 0)
vt0_b t0_b 0 pwl(0 {vdd} 520n {vdd} 522n 0 980n 0 982n {vdd})
vt1 t1 0 pwl(0 0 1020n 0 1022n {vdd} 1480n {vdd} 1482n 0)
vt1_b t1_b 0 pwl(0 {vdd} 1020n {vdd} 1022n 0 1480n 0 1482n {vdd})
vt2 t2 0 pwl(0 0 1520n 0 1522n {vdd} 1980n {vdd} 1982n 0)
vt2_b t2_b 0 pwl(0 {vdd} 1520n {vdd} 1522n 0 1980n 0 1982n {vdd})
vt3 t3 0 pwl(0 0 2020n 0 2022n {vdd} 2480n {vdd} 2482n 0)
vt3_b t3_b 0 pwl(0 {vdd} 2020n {vdd} 2022n 0 2480n 0 2482n {vdd})
vt4 t4 0 pwl(0 0 2520n 0 2522n {vdd} 2980n {vdd} 2982n 0)
vt4_b t4_b 0 pwl(0 {vdd} 2520n {vdd} 2522n 0 2980n 0 2982n {vdd})
vt5 t5 0 pwl(0 0 3020n 0 3022n {vdd} 3480n {vdd} 3482n 0)
vt5_b t5_b 0 pwl(0 {vdd} 3020n {vdd} 3022n 0 3480n 0 3482n {vdd})
vstp stp 0 pwl(0 0 3520n 0 3522n {vdd} 3980n {vdd} 3982n 0)
vstp_b stp_b 0 pwl(0 {vdd} 3520n {vdd} 3522n 0 3980n 0 3982n {vdd})
vstn stn 0 pwl(0 0 4020n 0 4022n {vdd} 4480n {vdd} 4482n 0)
vstn_b stn_b 0 pwl(0 {vdd} 4020n {vdd} 4022n 0 4480n 0 4482n {vdd})

xdut inp refp refn t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b stp stp_b stn stn_b 0 holt_trim

.control
set num_threads=1
save v(sum_out)
tran 1n 4.5u 0 2n

* CHARGE OF EACH SLOT
* The change of the integrator's output from 90 ns to 290 ns of the slot, around the
* excitation edge and after it settles.
let n = length(time)
let index = vector(n)
foreach slot 0 1 2 3 4 5 6 7 8
  let before = vecmin(index + n * (time lt ($slot * 500n + 90n)))
  let after = vecmin(index + n * (time lt ($slot * 500n + 290n)))
  let charge_$slot = -1p * (v(sum_out)[after] - v(sum_out)[before])
end

* FIGURES
* Charge in fF of 1.65 V, against code 0 so that the coupling of refp and refn to inp
* drops out. The sign bit on refn comes out negative.
let weight0_ff = 1e15 * (charge_1 - charge_0) / 1.65
let weight1_ff = 1e15 * (charge_2 - charge_0) / 1.65
let weight2_ff = 1e15 * (charge_3 - charge_0) / 1.65
let weight3_ff = 1e15 * (charge_4 - charge_0) / 1.65
let weight4_ff = 1e15 * (charge_5 - charge_0) / 1.65
let weight5_ff = 1e15 * (charge_6 - charge_0) / 1.65
let selftest_up_ff = 1e15 * (charge_7 - charge_0) / 1.65
let selftest_down_ff = 1e15 * (charge_8 - charge_0) / 1.65
let code0_ff = 1e15 * charge_0 / 1.65
echo "weight0_ff = $&weight0_ff"
echo "weight1_ff = $&weight1_ff"
echo "weight2_ff = $&weight2_ff"
echo "weight3_ff = $&weight3_ff"
echo "weight4_ff = $&weight4_ff"
echo "weight5_ff = $&weight5_ff"
echo "selftest_up_ff = $&selftest_up_ff"
echo "selftest_down_ff = $&selftest_down_ff"
echo "code0_ff = $&code0_ff"
.endc
.end
