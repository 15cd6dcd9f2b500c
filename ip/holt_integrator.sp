.subckt holt_integrator inp inn outp outn exp exn vex vcm isrc isnk vdd vss rst rst_b exh exh_b exl exl_b
+ t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b stp stp_b stn stn_b
xswitches inp inn outp outn exp exn refp refn vex vdd vss rst rst_b exh exh_b exl exl_b holt_switches
xcaps inp inn outp outn sense vss holt_caps
xtrim inp refp refn t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b stp stp_b stn stn_b vss holt_trim
xota inp inn outp outn sense sense vcm isrc isnk vdd vss rst rst_b holt_ota
.ends holt_integrator
