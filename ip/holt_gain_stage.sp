.subckt holt_gain_stage outp outn vout vcm isrc az az_b amp amp_b vdd vss
xnetwork outp outn vp vn vout vcm az az_b amp amp_b vdd vss holt_gain_network
xamp vp vn vout isrc vdd vss holt_amp
.ends holt_gain_stage
