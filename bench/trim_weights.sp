HOLT trim array alone, charge put on inp by each bit and the self-test capacitor in one excitation step
* holt_switches drives refp and refn from its own schematic. Sign-off puts the listed
* cell's netlist in place of its schematic.
.include $ROOT/ip/holt_shifter.sp
.include $ROOT/ip/holt_static_shifter.sp
.include $ROOT/ip/holt_switches.sp
.include $ROOT/ip/holt_trim.sp

* SUPPLIES AND REFERENCES
* The references come through 1 kOhm of rppd, as in the channel benches.
vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}
vex_source vex_source 0 1.65
xr_vex vex_source vex 0 rppd w=1u l=3.6u
vcm_source vcm_source 0 1.5
xr_vcm vcm_source vcm 0 rppd w=1u l=3.6u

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
* Slots of 500 ns. At vddd the plates rest (exl) until 100 ns into a slot, are excited
* (exh) from 110 ns to 300 ns and rest again from 310 ns. Each phase reaches holt_switches
* as in the channel: 2 ns edges behind 500 ohm, as the sequencer's register outputs, a kit
* buffer and holt_shifter.
vexl exl_drive 0 pwl(0 {vddd} 100n {vddd} 102n 0 310n 0 312n {vddd} 500n {vddd}) r=0
vexh exh_drive 0 pwl(0 0 110n 0 112n {vddd} 300n {vddd} 302n 0 500n 0) r=0
rexl exl_drive exl_reg 500
rexh exh_drive exh_reg 500
xbuf_exl exl_buf exl_reg vddd 0 sg13g2_buf_2
xbuf_exh exh_buf exh_reg vddd 0 sg13g2_buf_2
xshift_exl exl_buf exl exl_b vddd vdd 0 holt_shifter
xshift_exh exh_buf exh exh_b vddd vdd 0 holt_shifter

* SELECTS
* Slot 0 runs code 0, slots 1 to 6 select bits 0 to 5 alone, slot 7 the raising and
* slot 8 the lowering self-test. A select changes only while the plates rest, 20 ns into
* its slot at vddd, and reaches holt_trim through 500 ohm and holt_static_shifter, as in
* the channel.
.subckt select_drive out out_b vddd vdd vss rise=0 fall=0
vdrive drive vss pwl(0 0 {rise} 0 {rise + 2n} {vddd} {fall} {vddd} {fall + 2n} 0)
rdrive drive in 500
xshift in out out_b vddd vdd vss holt_static_shifter
.ends select_drive
xsel_t0 t0 t0_b vddd vdd 0 select_drive rise=520n fall=980n
xsel_t1 t1 t1_b vddd vdd 0 select_drive rise=1020n fall=1480n
xsel_t2 t2 t2_b vddd vdd 0 select_drive rise=1520n fall=1980n
xsel_t3 t3 t3_b vddd vdd 0 select_drive rise=2020n fall=2480n
xsel_t4 t4 t4_b vddd vdd 0 select_drive rise=2520n fall=2980n
xsel_t5 t5 t5_b vddd vdd 0 select_drive rise=3020n fall=3480n
xsel_stp stp stp_b vddd vdd 0 select_drive rise=3520n fall=3980n
xsel_stn stn stn_b vddd vdd 0 select_drive rise=4020n fall=4480n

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
