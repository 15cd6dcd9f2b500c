.subckt holt_integrator inp inn outp outn exp exn vex vcm isrc isnk vdd vss rst rst_b exh exh_b exl exl_b
xswitches inp inn outp outn exp exn refp refn vex vdd vss rst rst_b exh exh_b exl exl_b holt_switches
xcaps inp inn outp outn refp refn sense vss holt_caps
xota inp inn outp outn sense sense vcm isrc isnk vdd vss holt_ota
.ends holt_integrator
