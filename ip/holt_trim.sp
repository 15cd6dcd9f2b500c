.subckt holt_trim inp refp refn t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b stp stp_b stn stn_b vss

* TRIM UNITS
* 1.53 um square cap_cmim, above the MIM.a width and MIM.f area minimums. TopMetal1 must be
* 1.64 um wide, so the strip that joins the top plates lies over each unit's bottom plate and
* adds about 0.25 fF, and the unit is 4.00 fF extracted. Bit k has 2^k units with the top plate on inp. The units are
* numbered for an 8 x 8 common-centroid array, row by row. Every group from bit 1 up has its
* centroid in the middle, and bit 0 and a dummy site D sit beside it:
*   5 4 5 4 5 3 5 4
*   4 5 4 5 3 5 4 5
*   5 3 5 1 5 2 5 4
*   4 5 2 5 0 5 3 5
*   5 3 5 D 5 2 5 4
*   4 5 2 5 1 5 3 5
*   5 4 5 3 5 4 5 4
*   4 5 3 5 4 5 4 5
* The map keeps gradients out of the major carry. Random mismatch of 0.63 % a unit gives
* 0.05 step at that carry (one sigma), so the DNL row does not need the map.
xu0_1 inp b0 cap_cmim w=1.53u l=1.53u
xu1_1 inp b1 cap_cmim w=1.53u l=1.53u
xu1_2 inp b1 cap_cmim w=1.53u l=1.53u
xu2_1 inp b2 cap_cmim w=1.53u l=1.53u
xu2_2 inp b2 cap_cmim w=1.53u l=1.53u
xu2_3 inp b2 cap_cmim w=1.53u l=1.53u
xu2_4 inp b2 cap_cmim w=1.53u l=1.53u
xu3_1 inp b3 cap_cmim w=1.53u l=1.53u
xu3_2 inp b3 cap_cmim w=1.53u l=1.53u
xu3_3 inp b3 cap_cmim w=1.53u l=1.53u
xu3_4 inp b3 cap_cmim w=1.53u l=1.53u
xu3_5 inp b3 cap_cmim w=1.53u l=1.53u
xu3_6 inp b3 cap_cmim w=1.53u l=1.53u
xu3_7 inp b3 cap_cmim w=1.53u l=1.53u
xu3_8 inp b3 cap_cmim w=1.53u l=1.53u
xu4_1 inp b4 cap_cmim w=1.53u l=1.53u
xu4_2 inp b4 cap_cmim w=1.53u l=1.53u
xu4_3 inp b4 cap_cmim w=1.53u l=1.53u
xu4_4 inp b4 cap_cmim w=1.53u l=1.53u
xu4_5 inp b4 cap_cmim w=1.53u l=1.53u
xu4_6 inp b4 cap_cmim w=1.53u l=1.53u
xu4_7 inp b4 cap_cmim w=1.53u l=1.53u
xu4_8 inp b4 cap_cmim w=1.53u l=1.53u
xu4_9 inp b4 cap_cmim w=1.53u l=1.53u
xu4_10 inp b4 cap_cmim w=1.53u l=1.53u
xu4_11 inp b4 cap_cmim w=1.53u l=1.53u
xu4_12 inp b4 cap_cmim w=1.53u l=1.53u
xu4_13 inp b4 cap_cmim w=1.53u l=1.53u
xu4_14 inp b4 cap_cmim w=1.53u l=1.53u
xu4_15 inp b4 cap_cmim w=1.53u l=1.53u
xu4_16 inp b4 cap_cmim w=1.53u l=1.53u
xu5_1 inp b5 cap_cmim w=1.53u l=1.53u
xu5_2 inp b5 cap_cmim w=1.53u l=1.53u
xu5_3 inp b5 cap_cmim w=1.53u l=1.53u
xu5_4 inp b5 cap_cmim w=1.53u l=1.53u
xu5_5 inp b5 cap_cmim w=1.53u l=1.53u
xu5_6 inp b5 cap_cmim w=1.53u l=1.53u
xu5_7 inp b5 cap_cmim w=1.53u l=1.53u
xu5_8 inp b5 cap_cmim w=1.53u l=1.53u
xu5_9 inp b5 cap_cmim w=1.53u l=1.53u
xu5_10 inp b5 cap_cmim w=1.53u l=1.53u
xu5_11 inp b5 cap_cmim w=1.53u l=1.53u
xu5_12 inp b5 cap_cmim w=1.53u l=1.53u
xu5_13 inp b5 cap_cmim w=1.53u l=1.53u
xu5_14 inp b5 cap_cmim w=1.53u l=1.53u
xu5_15 inp b5 cap_cmim w=1.53u l=1.53u
xu5_16 inp b5 cap_cmim w=1.53u l=1.53u
xu5_17 inp b5 cap_cmim w=1.53u l=1.53u
xu5_18 inp b5 cap_cmim w=1.53u l=1.53u
xu5_19 inp b5 cap_cmim w=1.53u l=1.53u
xu5_20 inp b5 cap_cmim w=1.53u l=1.53u
xu5_21 inp b5 cap_cmim w=1.53u l=1.53u
xu5_22 inp b5 cap_cmim w=1.53u l=1.53u
xu5_23 inp b5 cap_cmim w=1.53u l=1.53u
xu5_24 inp b5 cap_cmim w=1.53u l=1.53u
xu5_25 inp b5 cap_cmim w=1.53u l=1.53u
xu5_26 inp b5 cap_cmim w=1.53u l=1.53u
xu5_27 inp b5 cap_cmim w=1.53u l=1.53u
xu5_28 inp b5 cap_cmim w=1.53u l=1.53u
xu5_29 inp b5 cap_cmim w=1.53u l=1.53u
xu5_30 inp b5 cap_cmim w=1.53u l=1.53u
xu5_31 inp b5 cap_cmim w=1.53u l=1.53u
xu5_32 inp b5 cap_cmim w=1.53u l=1.53u

* SELECTION SWITCHES
* An NMOS alone passes VEX = 1.65 V from a 3.0 V gate, and a transmission gate would add six
* PMOS to every channel transient without settling faster, because holt_switches drives refp
* and refn. An unselected group sits on vss, so no bottom plate floats and inp sees the same
* 252 fF at every code, plus the wiring.
xsel0 b0 t0 refp vss sg13_hv_nmos w=1u l=0.45u   $ sized for bit 5: 10 kohm at ss, 125 C, 1.4 ns with 136 fF
xoff0 b0 t0_b vss vss sg13_hv_nmos w=1u l=0.45u  $ holds a plate at 0 V, moves no charge
xsel1 b1 t1 refp vss sg13_hv_nmos w=1u l=0.45u
xoff1 b1 t1_b vss vss sg13_hv_nmos w=1u l=0.45u
xsel2 b2 t2 refp vss sg13_hv_nmos w=1u l=0.45u
xoff2 b2 t2_b vss vss sg13_hv_nmos w=1u l=0.45u
xsel3 b3 t3 refp vss sg13_hv_nmos w=1u l=0.45u
xoff3 b3 t3_b vss vss sg13_hv_nmos w=1u l=0.45u
xsel4 b4 t4 refp vss sg13_hv_nmos w=1u l=0.45u
xoff4 b4 t4_b vss vss sg13_hv_nmos w=1u l=0.45u
xsel5 b5 t5 refn vss sg13_hv_nmos w=1u l=0.45u  $ sign bit on refn, weight -32
xoff5 b5 t5_b vss vss sg13_hv_nmos w=1u l=0.45u

* SELF-TEST
xst inp bst cap_cmim w=18.205u l=18.205u                  $ 500 fF with the edge term, 500 mV at vout
xst_up bst stp refp vss sg13_hv_nmos w=4u l=0.45u         $ 2.6 kohm at ss, 125 C, 1.3 ns with 500 fF
xst_down bst stn refn vss sg13_hv_nmos w=4u l=0.45u
xst_off bst stp_b rest vss sg13_hv_nmos w=2u l=0.45u      $ the stack holds bst on vss while stp and stn are low
xst_rest rest stn_b vss vss sg13_hv_nmos w=2u l=0.45u
.ends holt_trim
