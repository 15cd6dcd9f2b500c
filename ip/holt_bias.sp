.subckt holt_bias vdd vss isrc_ota isnk_ota isrc_amp loop loop_gate

* REFERENCE CORE
* The current is the gate-source voltage of mn_ref across r_ref. The slow and fast
* corners move that voltage and the rppd sheet resistance in the same direction, but
* the two corners are independent, so a slow device can meet a low resistance.
* mn_ref runs at 1 uA a unit with l = 15 um, which takes most of the temperature
* drift out of those crossings, and the nominal is set at 9.8 uA to centre them in
* the 25 % band. The loop closes in the parent, which ties loop to loop_gate, so that
* the bias_loop bench can open it at the follower's gate.
xmp_master  drain_master gate_p vdd vdd sg13_hv_pmos w=6u l=5u ng=3      $ 3 uA, 1 uA a unit
xmpc_master gate_p casc_p drain_master vdd sg13_hv_pmos w=12u l=1u ng=3  $ cascode, wide for headroom
xmn_follow  gate_p loop_gate ref vss sg13_hv_nmos w=20u l=1u ng=5        $ wide for a low gate voltage, in 4 um fingers like the cascodes
xr_ref      ref vss vss rppd w=0.5e-6 l=790e-6                          $ 1.18 V at 2.94 uA

xmp_mirror  drain_mirror gate_p vdd vdd sg13_hv_pmos w=6u l=5u ng=3
xmpc_mirror loop casc_p drain_mirror vdd sg13_hv_pmos w=12u l=1u ng=3
xmnc_ref    loop casc_n drain_ref vss sg13_hv_nmos w=12u l=1u ng=3        $ holds mn_ref at the drain voltage of mn_sink
xmn_ref     drain_ref ref vss vss sg13_hv_nmos w=3u l=15u ng=3           $ 1 uA a unit, above zero TC

* CASCODE BIAS
xmp_cn      drain_cn gate_p vdd vdd sg13_hv_pmos w=2u l=5u
xmpc_cn     casc_n casc_p drain_cn vdd sg13_hv_pmos w=4u l=1u
xmn_cn      casc_n casc_n vss vss sg13_hv_nmos w=1u l=30u           $ puts NMOS mirror drains at about 0.6 V

xmn_cp      drain_cp ref vss vss sg13_hv_nmos w=1u l=15u
xmnc_cp     casc_p casc_n drain_cp vss sg13_hv_nmos w=4u l=1u
xmp_cp      casc_p casc_p vdd vdd sg13_hv_pmos w=1u l=12u           $ puts PMOS mirror drains about 0.6 V below vdd

* START-UP
* With ref low, the long pull-up holds start high at any point of a supply ramp.
* mn_kick then draws the master current into ref and mn_kickc pulls the cascode
* gates down. Once ref is up, mn_sense holds start near vss and both are off.
xmp_pull    start vss vdd vdd sg13_hv_pmos w=0.3u l=50u             $ 0.6 uA, always on
xmn_sense   start ref vss vss sg13_hv_nmos w=4u l=1u
xmn_kick    gate_p start ref vss sg13_hv_nmos w=1u l=2u
xmn_kickc   casc_p start vss vss sg13_hv_nmos w=1u l=2u

* COMPENSATION
* The loop node is made the dominant pole. Without this capacitor the loop had 13 to
* 32 degrees of margin with the 10 um mirror and none with the 15 um one, and its
* wide, peaked noise raised the channel noise by about a quarter. 1.35 pF gives 64
* to 71 degrees.
xc_comp     loop vss cap_cmim w=30u l=30u                               $ 1.35 pF

* OUTPUTS
xmp_ota     drain_ota gate_p vdd vdd sg13_hv_pmos w=20u l=5u ng=10        $ 10 uA sourced
xmpc_ota    isrc_ota casc_p drain_ota vdd sg13_hv_pmos w=40u l=1u ng=10
xmp_amp     drain_amp gate_p vdd vdd sg13_hv_pmos w=20u l=5u ng=10        $ 10 uA sourced
xmpc_amp    isrc_amp casc_p drain_amp vdd sg13_hv_pmos w=40u l=1u ng=10
xmn_sink    drain_sink ref vss vss sg13_hv_nmos w=10u l=15u ng=10         $ 10 uA sunk
xmnc_sink   isnk_ota casc_n drain_sink vss sg13_hv_nmos w=40u l=1u ng=10

.ends holt_bias
