* Sequencer through d_cosim, bench part
* The logic runs in Icarus. Its register outputs leave through bridges with
* 2 ns edges at vddd, standing for the standard-cell flip-flops that drive the
* kit buffers and the static level shifters inside holt_channel.

.subckt holt_sequencer_cosim clk clk_frame rst_n trim5 trim4 trim3 trim2 trim1 trim0 st st_neg
+ gain4 gain3 gain2 gain1 gain0
+ rst az amp exh exl valid trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 st_p st_n
+ gain_q4 gain_q3 gain_q2 gain_q1 gain_q0 vddd vss
.param tedge=2n

ain [clk clk_frame rst_n trim5 trim4 trim3 trim2 trim1 trim0 st st_neg gain4 gain3 gain2 gain1 gain0]
+ [dclk dframe drst_n dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dst dst_neg dgain4 dgain3 dgain2 dgain1 dgain0]
+ to_logic
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)

aseq [dclk dframe drst_n dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dst dst_neg dgain4 dgain3 dgain2 dgain1 dgain0]
+ [drst daz damp dexh dexl dvalid dtrim_q5 dtrim_q4 dtrim_q3 dtrim_q2 dtrim_q1 dtrim_q0 dst_p dst_n
+ dgain_q4 dgain_q3 dgain_q2 dgain_q1 dgain_q0]
+ null sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/holt_sequencer.vvp"])

aout [drst daz damp dexh dexl dvalid dtrim_q5 dtrim_q4 dtrim_q3 dtrim_q2 dtrim_q1 dtrim_q0 dst_p dst_n
+ dgain_q4 dgain_q3 dgain_q2 dgain_q1 dgain_q0]
+ [rst_a az_a amp_a exh_a exl_a valid_a trim_q5_a trim_q4_a trim_q3_a trim_q2_a trim_q1_a trim_q0_a st_p_a st_n_a
+ gain_q4_a gain_q3_a gain_q2_a gain_q1_a gain_q0_a]
+ to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise={tedge} t_fall={tedge} input_load=1f)

* flip-flop output resistance
rrst rst_a rst 500
raz az_a az 500
ramp amp_a amp 500
rexh exh_a exh 500
rexl exl_a exl 500
rvalid valid_a valid 500
rtrim_q5 trim_q5_a trim_q5 500
rtrim_q4 trim_q4_a trim_q4 500
rtrim_q3 trim_q3_a trim_q3 500
rtrim_q2 trim_q2_a trim_q2 500
rtrim_q1 trim_q1_a trim_q1 500
rtrim_q0 trim_q0_a trim_q0 500
rtest_p st_p_a st_p 500
rtest_n st_n_a st_n 500
rgain_q4 gain_q4_a gain_q4 500
rgain_q3 gain_q3_a gain_q3 500
rgain_q2 gain_q2_a gain_q2 500
rgain_q1 gain_q1_a gain_q1 500
rgain_q0 gain_q0_a gain_q0 500
.ends holt_sequencer_cosim
