.subckt holt_gain_stage outp outn vout vcm isrc az az_b amp amp_b g0 g1 g2 g3 g4 g0_b g1_b g2_b g3_b g4_b vdd vss
xnetwork outp outn vp vn vout vcm az az_b amp amp_b g0 g1 g2 g3 g4 g0_b g1_b g2_b g3_b g4_b vdd vss holt_gain_network
xamp vp vn vout isrc vdd vss holt_amp
.ends holt_gain_stage
