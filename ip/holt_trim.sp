.subckt holt_trim inp refp refn t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b stp stp_b stn stn_b vdd vss

* TRIM UNITS
* 4 fF units, the top plate on inp. Bit k has 2^k units. A selected group's bottom plate
* follows refp, or refn for the sign bit, and an unselected one sits on vss, so inp sees
* the same 252 fF at every code.
xu0_1 inp b0 cap_cmim w=1.58u l=1.58u
xu1_1 inp b1 cap_cmim w=1.58u l=1.58u
xu1_2 inp b1 cap_cmim w=1.58u l=1.58u
xu2_1 inp b2 cap_cmim w=1.58u l=1.58u
xu2_2 inp b2 cap_cmim w=1.58u l=1.58u
xu2_3 inp b2 cap_cmim w=1.58u l=1.58u
xu2_4 inp b2 cap_cmim w=1.58u l=1.58u
xu3_1 inp b3 cap_cmim w=1.58u l=1.58u
xu3_2 inp b3 cap_cmim w=1.58u l=1.58u
xu3_3 inp b3 cap_cmim w=1.58u l=1.58u
xu3_4 inp b3 cap_cmim w=1.58u l=1.58u
xu3_5 inp b3 cap_cmim w=1.58u l=1.58u
xu3_6 inp b3 cap_cmim w=1.58u l=1.58u
xu3_7 inp b3 cap_cmim w=1.58u l=1.58u
xu3_8 inp b3 cap_cmim w=1.58u l=1.58u
xu4_1 inp b4 cap_cmim w=1.58u l=1.58u
xu4_2 inp b4 cap_cmim w=1.58u l=1.58u
xu4_3 inp b4 cap_cmim w=1.58u l=1.58u
xu4_4 inp b4 cap_cmim w=1.58u l=1.58u
xu4_5 inp b4 cap_cmim w=1.58u l=1.58u
xu4_6 inp b4 cap_cmim w=1.58u l=1.58u
xu4_7 inp b4 cap_cmim w=1.58u l=1.58u
xu4_8 inp b4 cap_cmim w=1.58u l=1.58u
xu4_9 inp b4 cap_cmim w=1.58u l=1.58u
xu4_10 inp b4 cap_cmim w=1.58u l=1.58u
xu4_11 inp b4 cap_cmim w=1.58u l=1.58u
xu4_12 inp b4 cap_cmim w=1.58u l=1.58u
xu4_13 inp b4 cap_cmim w=1.58u l=1.58u
xu4_14 inp b4 cap_cmim w=1.58u l=1.58u
xu4_15 inp b4 cap_cmim w=1.58u l=1.58u
xu4_16 inp b4 cap_cmim w=1.58u l=1.58u
xu5_1 inp b5 cap_cmim w=1.58u l=1.58u
xu5_2 inp b5 cap_cmim w=1.58u l=1.58u
xu5_3 inp b5 cap_cmim w=1.58u l=1.58u
xu5_4 inp b5 cap_cmim w=1.58u l=1.58u
xu5_5 inp b5 cap_cmim w=1.58u l=1.58u
xu5_6 inp b5 cap_cmim w=1.58u l=1.58u
xu5_7 inp b5 cap_cmim w=1.58u l=1.58u
xu5_8 inp b5 cap_cmim w=1.58u l=1.58u
xu5_9 inp b5 cap_cmim w=1.58u l=1.58u
xu5_10 inp b5 cap_cmim w=1.58u l=1.58u
xu5_11 inp b5 cap_cmim w=1.58u l=1.58u
xu5_12 inp b5 cap_cmim w=1.58u l=1.58u
xu5_13 inp b5 cap_cmim w=1.58u l=1.58u
xu5_14 inp b5 cap_cmim w=1.58u l=1.58u
xu5_15 inp b5 cap_cmim w=1.58u l=1.58u
xu5_16 inp b5 cap_cmim w=1.58u l=1.58u
xu5_17 inp b5 cap_cmim w=1.58u l=1.58u
xu5_18 inp b5 cap_cmim w=1.58u l=1.58u
xu5_19 inp b5 cap_cmim w=1.58u l=1.58u
xu5_20 inp b5 cap_cmim w=1.58u l=1.58u
xu5_21 inp b5 cap_cmim w=1.58u l=1.58u
xu5_22 inp b5 cap_cmim w=1.58u l=1.58u
xu5_23 inp b5 cap_cmim w=1.58u l=1.58u
xu5_24 inp b5 cap_cmim w=1.58u l=1.58u
xu5_25 inp b5 cap_cmim w=1.58u l=1.58u
xu5_26 inp b5 cap_cmim w=1.58u l=1.58u
xu5_27 inp b5 cap_cmim w=1.58u l=1.58u
xu5_28 inp b5 cap_cmim w=1.58u l=1.58u
xu5_29 inp b5 cap_cmim w=1.58u l=1.58u
xu5_30 inp b5 cap_cmim w=1.58u l=1.58u
xu5_31 inp b5 cap_cmim w=1.58u l=1.58u
xu5_32 inp b5 cap_cmim w=1.58u l=1.58u

* SELECTION SWITCHES
xsn0 b0 t0 refp vss sg13_hv_nmos w=1u l=0.45u
xsp0 b0 t0_b refp vdd sg13_hv_pmos w=3u l=0.45u
xsz0 b0 t0_b vss vss sg13_hv_nmos w=1u l=0.45u
xsn1 b1 t1 refp vss sg13_hv_nmos w=1u l=0.45u
xsp1 b1 t1_b refp vdd sg13_hv_pmos w=3u l=0.45u
xsz1 b1 t1_b vss vss sg13_hv_nmos w=1u l=0.45u
xsn2 b2 t2 refp vss sg13_hv_nmos w=1u l=0.45u
xsp2 b2 t2_b refp vdd sg13_hv_pmos w=3u l=0.45u
xsz2 b2 t2_b vss vss sg13_hv_nmos w=1u l=0.45u
xsn3 b3 t3 refp vss sg13_hv_nmos w=1u l=0.45u
xsp3 b3 t3_b refp vdd sg13_hv_pmos w=3u l=0.45u
xsz3 b3 t3_b vss vss sg13_hv_nmos w=1u l=0.45u
xsn4 b4 t4 refp vss sg13_hv_nmos w=1u l=0.45u
xsp4 b4 t4_b refp vdd sg13_hv_pmos w=3u l=0.45u
xsz4 b4 t4_b vss vss sg13_hv_nmos w=1u l=0.45u
xsn5 b5 t5 refn vss sg13_hv_nmos w=1u l=0.45u
xsp5 b5 t5_b refn vdd sg13_hv_pmos w=3u l=0.45u
xsz5 b5 t5_b vss vss sg13_hv_nmos w=1u l=0.45u

* SELF-TEST
* 0.5 pF moves vout by 500 mV. It follows refp with stp, refn with stn, and vss with neither.
xst1 inp bst cap_cmim w=18.205u l=18.205u
xstpn bst stp refp vss sg13_hv_nmos w=2u l=0.45u
xstpp bst stp_b refp vdd sg13_hv_pmos w=6u l=0.45u
xstnn bst stn refn vss sg13_hv_nmos w=2u l=0.45u
xstnp bst stn_b refn vdd sg13_hv_pmos w=6u l=0.45u
xstz1 bst stp_b rest vss sg13_hv_nmos w=2u l=0.45u
xstz2 rest stn_b vss vss sg13_hv_nmos w=2u l=0.45u

* WIRE LOADS
xwinp inp vss cparasitic c=10f
.ends holt_trim
