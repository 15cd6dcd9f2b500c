* Frame of the transient benches, around the deck's own sensor

* SUPPLIES
* The run starts from zero with the supplies ramping in 200 ns (uic), because
* the operating point of the whole channel failed in some mismatch samples.
vdd vdd 0 pwl(0 0 200n {vdd})
vddd vddd 0 pwl(0 0 200n {vddd})

* REFERENCES THROUGH 1 KOHM OF RPPD
vex_source vex_source 0 1.65
xr_vex vex_source vex 0 rppd w=1u l=3.6u
vcm_source vcm_source 0 1.5
xr_vcm vcm_source vcm 0 rppd w=1u l=3.6u

* CLOCKS AND RESET
* Frame edges at 0.5 us + 4 us k. The first edge comes after the reset is
* released, and slot 0 follows each edge by three slot-clock edges.
vclk clk 0 pwl(0 0 60n 0 62n {vddd} 122.5n {vddd} 124.5n 0 125n 0) r=0
vframe clk_frame 0 pwl(0 0 498n 0 500n {vddd} 2498n {vddd} 2500n 0 4498n 0) r=498n
vreset rst_n 0 pwl(0 0 100n 0 102n {vddd})

* TRIM, SELF-TEST AND GAIN INPUTS
* The deck drives the nodes trim0_src to trim5_src, st_src, st_neg_src and
* gain0_src to gain4_src.
rtrim0 trim0_src trim0 500
rtrim1 trim1_src trim1 500
rtrim2 trim2_src trim2 500
rtrim3 trim3_src trim3 500
rtrim4 trim4_src trim4 500
rtrim5 trim5_src trim5 500
rtest st_src st 500
rtest_neg st_neg_src st_neg 500
rgain0 gain0_src gain0 500
rgain1 gain1_src gain1 500
rgain2 gain2_src gain2 500
rgain3 gain3_src gain3 500
rgain4 gain4_src gain4 500

xsequencer clk clk_frame rst_n trim5 trim4 trim3 trim2 trim1 trim0 st st_neg gain4 gain3 gain2 gain1 gain0
+ rst az amp exh exl valid trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 st_p st_n
+ gain_q4 gain_q3 gain_q2 gain_q1 gain_q0 vddd 0 holt_sequencer_cosim

* CHANNEL
xchannel vdd vddd 0 rst az amp exh exl trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 st_p st_n
+ gain_q0 gain_q1 gain_q2 gain_q3 gain_q4 vcm vex exp exn sen vout holt_channel
cload vout 0 5p
