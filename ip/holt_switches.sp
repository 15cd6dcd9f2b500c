.subckt holt_switches inp inn outp outn exp exn refp refn vex vdd vss rst rst_b exh exh_b exl exl_b

* RESET
* Both sides use identical gates so that their injected charge is common mode.
xrpn outn rst inp vss sg13_hv_nmos w=4u l=0.45u ng=1 $ under 1 kohm with the PMOS up to 1.8 V at ss, -40 C, 3.0 V
xrpp outn rst_b inp vdd sg13_hv_pmos w=12u l=0.45u ng=2 $ three times the NMOS for the lower hole mobility
xrnn outp rst inn vss sg13_hv_nmos w=4u l=0.45u ng=1
xrnp outp rst_b inn vdd sg13_hv_pmos w=12u l=0.45u ng=2

* SENSOR PLATES
xhpn exp exh vex vss sg13_hv_nmos w=4u l=0.45u ng=1
xhpp exp exh_b vex vdd sg13_hv_pmos w=12u l=0.45u ng=2
xlpn exp exl vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xlpp exp exl_b vss vdd sg13_hv_pmos w=12u l=0.45u ng=2
xhnn exn exh vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xhnp exn exh_b vss vdd sg13_hv_pmos w=12u l=0.45u ng=2
xlnn exn exl vex vss sg13_hv_nmos w=4u l=0.45u ng=1
xlnp exn exl_b vex vdd sg13_hv_pmos w=12u l=0.45u ng=2

* REFERENCE PLATES
xhrpn refp exh vex vss sg13_hv_nmos w=4u l=0.45u ng=1
xhrpp refp exh_b vex vdd sg13_hv_pmos w=12u l=0.45u ng=2
xlrpn refp exl vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xlrpp refp exl_b vss vdd sg13_hv_pmos w=12u l=0.45u ng=2
xhrnn refn exh vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xhrnp refn exh_b vss vdd sg13_hv_pmos w=12u l=0.45u ng=2
xlrnn refn exl vex vss sg13_hv_nmos w=4u l=0.45u ng=1
xlrnp refn exl_b vex vdd sg13_hv_pmos w=12u l=0.45u ng=2

* WIRE LOADS
xwexp exp vss cparasitic c=30f $ plate drive out to the sensor pins
xwexn exn vss cparasitic c=30f
xwvex vex vss cparasitic c=40f $ vex is shared by four gates
xwrp refp vss cparasitic c=15f
xwrn refn vss cparasitic c=15f
.ends holt_switches
