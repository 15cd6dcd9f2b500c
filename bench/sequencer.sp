* Sequencer through d_cosim, bench part
* The logic runs in Icarus. Its register outputs leave through bridges with
* 2 ns edges at vddd, standing for the standard-cell flip-flops that drive the
* kit buffers inside holt_channel.

.subckt holt_sequencer_cosim clk clk_frame rst_n rst az amp exh exl valid vddd vss
.param tedge=2n

ain [clk clk_frame rst_n] [dclk dframe drst_n] to_logic
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)

aseq [dclk dframe drst_n] [drst daz damp dexh dexl dvalid] null sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/holt_sequencer.vvp"])

aout [drst daz damp dexh dexl dvalid] [rst_a az_a amp_a exh_a exl_a valid_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise={tedge} t_fall={tedge} input_load=1f)

* flip-flop output resistance
rrst rst_a rst 500
raz az_a az 500
ramp amp_a amp 500
rexh exh_a exh 500
rexl exl_a exl 500
rvalid valid_a valid 500
.ends holt_sequencer_cosim
