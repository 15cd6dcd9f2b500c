.subckt holt_channel vdd vddd vss rst az amp exh exl vcm vex exp exn sen vout

* PHASE BUFFERS AT VDDD
xbuf_rst rst_buf rst vddd vss sg13g2_buf_2
xbuf_az az_buf az vddd vss sg13g2_buf_2
xbuf_amp amp_buf amp vddd vss sg13g2_buf_2
xbuf_exh exh_buf exh vddd vss sg13g2_buf_2
xbuf_exl exl_buf exl vddd vss sg13g2_buf_2

* LEVEL SHIFTERS
xshift_rst rst_buf rst_h rst_hb vddd vdd vss holt_shifter
xshift_az az_buf az_h az_hb vddd vdd vss holt_shifter
xshift_amp amp_buf amp_h amp_hb vddd vdd vss holt_shifter
xshift_exh exh_buf exh_h exh_hb vddd vdd vss holt_shifter
xshift_exl exl_buf exl_h exl_hb vddd vdd vss holt_shifter

* BIAS
xbias vdd vss isrc_ota isnk_ota isrc_amp holt_bias

* INTEGRATOR
xintegrator sen inn outp outn exp exn vex vcm isrc_ota isnk_ota vdd vss
+ rst_h rst_hb exh_h exh_hb exl_h exl_hb holt_integrator

* GAIN STAGE
xgain outp outn vout vcm isrc_amp az_h az_hb amp_h amp_hb vdd vss holt_gain_stage
.ends holt_channel
