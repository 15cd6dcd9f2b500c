.subckt holt_channel vdd vddd vss rst az amp exh exl trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ st_p st_n gain_q0 gain_q1 gain_q2 gain_q3 gain_q4 vcm vex exp exn sen vout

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

* STATIC SHIFTERS FOR TRIM, SELF-TEST AND GAIN
* These change only in the reset phase, so they are driven from the sequencer without buffers.
xshift_t0 trim_q0 t0 t0_b vddd vdd vss holt_static_shifter
xshift_t1 trim_q1 t1 t1_b vddd vdd vss holt_static_shifter
xshift_t2 trim_q2 t2 t2_b vddd vdd vss holt_static_shifter
xshift_t3 trim_q3 t3 t3_b vddd vdd vss holt_static_shifter
xshift_t4 trim_q4 t4 t4_b vddd vdd vss holt_static_shifter
xshift_t5 trim_q5 t5 t5_b vddd vdd vss holt_static_shifter
xshift_stp st_p stp stp_b vddd vdd vss holt_static_shifter
xshift_stn st_n stn stn_b vddd vdd vss holt_static_shifter
xshift_g0 gain_q0 g0 g0_b vddd vdd vss holt_static_shifter
xshift_g1 gain_q1 g1 g1_b vddd vdd vss holt_static_shifter
xshift_g2 gain_q2 g2 g2_b vddd vdd vss holt_static_shifter
xshift_g3 gain_q3 g3 g3_b vddd vdd vss holt_static_shifter
xshift_g4 gain_q4 g4 g4_b vddd vdd vss holt_static_shifter

* BIAS
xbias vdd vss isrc_ota isnk_ota isrc_amp bias_loop bias_loop holt_bias

* INTEGRATOR
xintegrator sen inn outp outn exp exn vex vcm isrc_ota isnk_ota vdd vss
+ rst_h rst_hb exh_h exh_hb exl_h exl_hb
+ t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b stp stp_b stn stn_b holt_integrator

* GAIN STAGE
xgain outp outn vout vcm isrc_amp az_h az_hb amp_h amp_hb
+ g0 g1 g2 g3 g4 g0_b g1_b g2_b g3_b g4_b vdd vss holt_gain_stage
.ends holt_channel
