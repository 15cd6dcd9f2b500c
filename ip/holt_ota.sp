.subckt holt_ota inp inn outp outn senp senn vcm isrc isnk vdd vss rst rst_b

* BIAS INPUTS
xdn isrc isrc vss vss sg13_hv_nmos w=10u l=2u ng=1 $ 10 uA unit, long for mirror accuracy
xdp isnk isnk vdd vdd sg13_hv_pmos w=10u l=1u ng=1 $ 10 uA unit for the CMFB tails

* SOURCE BIAS
xnbp vbp isrc vss vss sg13_hv_nmos w=10u l=2u ng=1 $ 10 uA copy of isrc
xdbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 $ 1/11.5 of the folding sources

* CASCODE BIAS
xncp vcp isrc vss vss sg13_hv_nmos w=10u l=2u ng=1 $ 10 uA copy of isrc
xdcp vcp vcp vdd vdd sg13_hv_pmos w=2u l=3u ng=1 $ weak diode, leaves 0.2 V margin on the sources
xpcn vcn isnk vdd vdd sg13_hv_pmos w=10u l=1u ng=1 $ 10 uA copy of isnk
xdcn vcn vcn vss vss sg13_hv_nmos w=1u l=3u ng=1 $ weak diode, leaves 0.1 V margin on the sinks

* HELD BIAS LINES
* The gate lines of the tail, the folding sources and the CMFB tails follow their diodes
* only while rst is high, and hold in their gate capacitance for the rest of the frame.
* The noise of the diodes and of holt_bias is then one sample a frame, common to both
* samples of the double sampling, instead of a common-mode current that c turns into Vod.
* rst is high from power-up until the sequencer starts, so the lines never hold a dead bias.
xhold_tail tail_gate rst isrc vss sg13_hv_nmos w=1u l=0.45u ng=1
xhold_vbp vbp_held rst_b vbp vdd sg13_hv_pmos w=1u l=0.4u ng=1
xhold_isnk isnk_held rst_b isnk vdd sg13_hv_pmos w=1u l=0.4u ng=1
xhold_cap vdd isnk_held vdd vdd sg13_hv_pmos w=10u l=10u ng=1 $ the CMFB tails' gates alone took a 26 mV step from the switch's charge

* INPUT PAIR
xtail tail tail_gate vss vss sg13_hv_nmos w=160u l=2u ng=8 $ 160 uA, long against CM feedthrough from its gds
xinp foldn inp tail vss sg13_hv_nmos w=120u l=1u ng=8 $ moderate inversion, gm about 1 mS for noise
xinn foldp inn tail vss sg13_hv_nmos w=120u l=1u ng=8 $ moderate inversion, gm about 1 mS for noise

* FOLDED CASCODE
xsrcp foldp vbp_held vdd vdd sg13_hv_pmos w=46u l=2u ng=4 $ about 120 uA, large Vov keeps its noise below the pair
xsrcn foldn vbp_held vdd vdd sg13_hv_pmos w=46u l=2u ng=4 $ about 120 uA, large Vov keeps its noise below the pair
xpcp outp vcp foldp vdd sg13_hv_pmos w=20u l=0.5u ng=4 $ short for a high folding-node pole
xpcn2 outn vcp foldn vdd sg13_hv_pmos w=20u l=0.5u ng=4 $ short for a high folding-node pole
xncp2 outp vcn sinkp vss sg13_hv_nmos w=20u l=1u ng=2 $ 1 um for output resistance
xncn outn vcn sinkn vss sg13_hv_nmos w=20u l=1u ng=2 $ 1 um for output resistance
xsnkp sinkp vcmfb vss vss sg13_hv_nmos w=10u l=2u ng=2 $ about 40 uA, four times the CMFB diode
xsnkn sinkn vcmfb vss vss sg13_hv_nmos w=10u l=2u ng=2 $ about 40 uA, four times the CMFB diode

* COMMON-MODE FEEDBACK
* Each pair compares its sense input with vcm, and holt_integrator gives both the mean of
* the outputs from holt_caps. The vcm-side drains feed the diode that sets the
* output sinks, so a high output common mode pulls harder on both outputs.
xtcp ctp isnk_held vdd vdd sg13_hv_pmos w=10u l=1u ng=1 $ 10 uA tail
xtcn ctn isnk_held vdd vdd sg13_hv_pmos w=10u l=1u ng=1 $ 10 uA tail
xcsp csense senp ctp vdd sg13_hv_pmos w=4u l=1u ng=1 $ Vov near 0.3 V for a wide sense range
xcrp vcmfb vcm ctp vdd sg13_hv_pmos w=4u l=1u ng=1 $ Vov near 0.3 V for a wide sense range
xcsn csense senn ctn vdd sg13_hv_pmos w=4u l=1u ng=1 $ Vov near 0.3 V for a wide sense range
xcrn vcmfb vcm ctn vdd sg13_hv_pmos w=4u l=1u ng=1 $ Vov near 0.3 V for a wide sense range
xdcm vcmfb vcmfb vss vss sg13_hv_nmos w=2.5u l=2u ng=1 $ quarter of a sink
xdcs csense csense vss vss sg13_hv_nmos w=2.5u l=2u ng=1 $ dummy load, keeps the pairs balanced
.ends holt_ota
