.subckt holt_shifter in out out_b vddd vdd vss

* INPUT PAIR
* mn_reset is driven at its source, so the shifter needs no inverter at vddd. With
* in low it conducts into the buffer, and with in at vddd its gate-source voltage is zero.
xmn_set   node_set in vss vss sg13_hv_nmos w=8u l=0.45u        $ 1.08 V gate at ss, -40 C must beat mp_set
xmn_reset node_reset vddd in vss sg13_hv_nmos w=8u l=0.45u     $ same strength as mn_set

* LATCH
xmp_set   node_set node_reset vdd vdd sg13_hv_pmos w=0.5u l=1u  $ under a third of mn_set at ss, -40 C, 3.6 V
xmp_reset node_reset node_set vdd vdd sg13_hv_pmos w=0.5u l=1u

* OUTPUT DRIVERS
* Both outputs are taken from node_set, so the skew is one small inverter delay
* instead of the gap between the fast and the slow edge of the latch.
xmn_out   out node_set vss vss sg13_hv_nmos w=2u l=0.45u       $ 50 fF of switch gates plus wiring
xmp_out   out node_set vdd vdd sg13_hv_pmos w=5u l=0.45u
xmn_split split node_set vss vss sg13_hv_nmos w=0.5u l=0.45u   $ small, drives only the out_b stage
xmp_split split node_set vdd vdd sg13_hv_pmos w=1.2u l=0.45u
xmn_out_b out_b split vss vss sg13_hv_nmos w=2u l=0.45u
xmp_out_b out_b split vdd vdd sg13_hv_pmos w=5u l=0.45u

* WIRING
xc_set    node_set vss cparasitic c=5f
xc_reset  node_reset vss cparasitic c=5f

.ends holt_shifter
