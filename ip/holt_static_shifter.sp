.subckt holt_static_shifter in out out_b vddd vdd vss

* INPUT PAIR
* mn_reset is driven at its source, as in holt_shifter, so no inverter at vddd is needed.
xmn_set   out_b in vss vss sg13_hv_nmos w=8u l=0.45u      $ 1.08 V gate at ss, -40 C must beat mp_set at 3.6 V
xmn_reset out vddd in vss sg13_hv_nmos w=8u l=0.45u       $ same strength as mn_set

* LATCH
* The latch nodes drive the switch gates directly. The code only changes in the reset phase,
* so neither edge rate nor skew matters, and no output stage is needed.
xmp_set   out_b out vdd vdd sg13_hv_pmos w=0.5u l=1u      $ under a third of mn_set at ss, -40 C, 3.6 V
xmp_reset out out_b vdd vdd sg13_hv_pmos w=0.5u l=1u

* WIRING
xc_out    out vss cparasitic c=15f                        $ latch node and its gate line to holt_trim
xc_out_b  out_b vss cparasitic c=15f

.ends holt_static_shifter
