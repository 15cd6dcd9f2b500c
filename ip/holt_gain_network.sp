.subckt holt_gain_network outp outn vp vn vout vcm az az_b amp amp_b g0 g1 g2 g3 g4 g0_b g1_b g2_b g3_b g4_b vdd vss

* C1, FIXED PART, SEVEN UNITS A SIDE
* Units are 0.5 pF (18.2 um square), with the top plate (PLUS) on the amplifier input and the bottom plate on the driven node.
* C1 = 4 pF and C2 = 2 pF rather than 2 pF and 1 pF, because the charge sampled when autozero opens adds
* 3 kT / C2 at the output and took half of the noise budget at 1 pF.
xc1n1 vn outn cap_cmim w=18.2u l=18.2u
xc1n2 vn outn cap_cmim w=18.2u l=18.2u
xc1n3 vn outn cap_cmim w=18.2u l=18.2u
xc1n4 vn outn cap_cmim w=18.2u l=18.2u
xc1n5 vn outn cap_cmim w=18.2u l=18.2u
xc1n6 vn outn cap_cmim w=18.2u l=18.2u
xc1n7 vn outn cap_cmim w=18.2u l=18.2u
xc1p1 vp outp cap_cmim w=18.2u l=18.2u
xc1p2 vp outp cap_cmim w=18.2u l=18.2u
xc1p3 vp outp cap_cmim w=18.2u l=18.2u
xc1p4 vp outp cap_cmim w=18.2u l=18.2u
xc1p5 vp outp cap_cmim w=18.2u l=18.2u
xc1p6 vp outp cap_cmim w=18.2u l=18.2u
xc1p7 vp outp cap_cmim w=18.2u l=18.2u

* C1, GAIN TRIM
* C1 = 3.5 pF + code x 31.25 fF, so code 16 is the 4 pF above and a step is 0.78 % of the gain.
* The trim sits on C1 because the gain is linear in C1 and its selects are outside every loop.
* Trimming Cfb would move the common-mode coefficient c with the code, and trimming C2 would put
* switches inside the amplifier's loop with steps that go as 1/C2.
* Bit 4 is one more 0.5 pF unit, so code 16 is the untrimmed network at every corner and sample.
* Bits 0 to 3 are 1, 2, 4 and 8 units of 31.24 fF (4.51 um square), one sixteenth of a 0.5 pF unit
* with the kit's area and edge terms.
xt0n1 vn b0n cap_cmim w=4.51u l=4.51u
xt1n1 vn b1n cap_cmim w=4.51u l=4.51u
xt1n2 vn b1n cap_cmim w=4.51u l=4.51u
xt2n1 vn b2n cap_cmim w=4.51u l=4.51u
xt2n2 vn b2n cap_cmim w=4.51u l=4.51u
xt2n3 vn b2n cap_cmim w=4.51u l=4.51u
xt2n4 vn b2n cap_cmim w=4.51u l=4.51u
xt3n1 vn b3n cap_cmim w=4.51u l=4.51u
xt3n2 vn b3n cap_cmim w=4.51u l=4.51u
xt3n3 vn b3n cap_cmim w=4.51u l=4.51u
xt3n4 vn b3n cap_cmim w=4.51u l=4.51u
xt3n5 vn b3n cap_cmim w=4.51u l=4.51u
xt3n6 vn b3n cap_cmim w=4.51u l=4.51u
xt3n7 vn b3n cap_cmim w=4.51u l=4.51u
xt3n8 vn b3n cap_cmim w=4.51u l=4.51u
xt4n1 vn b4n cap_cmim w=18.2u l=18.2u
xt0p1 vp b0p cap_cmim w=4.51u l=4.51u
xt1p1 vp b1p cap_cmim w=4.51u l=4.51u
xt1p2 vp b1p cap_cmim w=4.51u l=4.51u
xt2p1 vp b2p cap_cmim w=4.51u l=4.51u
xt2p2 vp b2p cap_cmim w=4.51u l=4.51u
xt2p3 vp b2p cap_cmim w=4.51u l=4.51u
xt2p4 vp b2p cap_cmim w=4.51u l=4.51u
xt3p1 vp b3p cap_cmim w=4.51u l=4.51u
xt3p2 vp b3p cap_cmim w=4.51u l=4.51u
xt3p3 vp b3p cap_cmim w=4.51u l=4.51u
xt3p4 vp b3p cap_cmim w=4.51u l=4.51u
xt3p5 vp b3p cap_cmim w=4.51u l=4.51u
xt3p6 vp b3p cap_cmim w=4.51u l=4.51u
xt3p7 vp b3p cap_cmim w=4.51u l=4.51u
xt3p8 vp b3p cap_cmim w=4.51u l=4.51u
xt4p1 vp b4p cap_cmim w=18.2u l=18.2u

* TRIM SELECTS
* A selected group follows its integrator output through a transmission gate, because the outputs
* swing from about 1.1 V to 1.9 V and an NMOS alone may not pass the top of that at ss and 3.0 V.
* An unselected group is tied to vss, so vn and vp carry the whole array at every code and the
* amplifier's feedback factor does not move with the code. The gates are static and change only
* in the reset phase, so the selects inject no charge into a frame.
xns0n b0n g0 outn vss sg13_hv_nmos w=1u l=0.45u ng=1
xps0n b0n g0_b outn vdd sg13_hv_pmos w=3u l=0.4u ng=1
xoff0n b0n g0_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ 1.3 kohm at 0 V, ss, -40 C, 3.0 V
xns1n b1n g1 outn vss sg13_hv_nmos w=1u l=0.45u ng=1
xps1n b1n g1_b outn vdd sg13_hv_pmos w=3u l=0.4u ng=1
xoff1n b1n g1_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xns2n b2n g2 outn vss sg13_hv_nmos w=1u l=0.45u ng=1
xps2n b2n g2_b outn vdd sg13_hv_pmos w=3u l=0.4u ng=1
xoff2n b2n g2_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xns3n b3n g3 outn vss sg13_hv_nmos w=1u l=0.45u ng=1  $ 3.4 kohm at most over 1.0 V to 2.0 V at ss, -40 C, 3.0 V, 0.9 ns with 250 fF
xps3n b3n g3_b outn vdd sg13_hv_pmos w=3u l=0.4u ng=1
xoff3n b3n g3_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xns4n b4n g4 outn vss sg13_hv_nmos w=2u l=0.45u ng=1  $ twice bit 3, 1.7 kohm at most, 0.9 ns with 500 fF
xps4n b4n g4_b outn vdd sg13_hv_pmos w=6u l=0.4u ng=1
xoff4n b4n g4_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xns0p b0p g0 outp vss sg13_hv_nmos w=1u l=0.45u ng=1
xps0p b0p g0_b outp vdd sg13_hv_pmos w=3u l=0.4u ng=1
xoff0p b0p g0_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xns1p b1p g1 outp vss sg13_hv_nmos w=1u l=0.45u ng=1
xps1p b1p g1_b outp vdd sg13_hv_pmos w=3u l=0.4u ng=1
xoff1p b1p g1_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xns2p b2p g2 outp vss sg13_hv_nmos w=1u l=0.45u ng=1
xps2p b2p g2_b outp vdd sg13_hv_pmos w=3u l=0.4u ng=1
xoff2p b2p g2_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xns3p b3p g3 outp vss sg13_hv_nmos w=1u l=0.45u ng=1
xps3p b3p g3_b outp vdd sg13_hv_pmos w=3u l=0.4u ng=1
xoff3p b3p g3_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xns4p b4p g4 outp vss sg13_hv_nmos w=2u l=0.45u ng=1
xps4p b4p g4_b outp vdd sg13_hv_pmos w=6u l=0.4u ng=1
xoff4p b4p g4_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* C2, FOUR UNITS A SIDE
xc2n1 vn fa cap_cmim w=18.2u l=18.2u
xc2n2 vn fa cap_cmim w=18.2u l=18.2u
xc2n3 vn fa cap_cmim w=18.2u l=18.2u
xc2n4 vn fa cap_cmim w=18.2u l=18.2u
xc2p1 vp fb cap_cmim w=18.2u l=18.2u
xc2p2 vp fb cap_cmim w=18.2u l=18.2u
xc2p3 vp fb cap_cmim w=18.2u l=18.2u
xc2p4 vp fb cap_cmim w=18.2u l=18.2u

* AUTOZERO SWITCHES ON THE INPUTS
* Small gates, the PMOS three times as wide as the NMOS. The charge they leave on vn and vp then gives at most 2 mV of
* output offset at the four corners, and the on-resistance (1.1 kohm at most at ss, -40 C, 3.0 V) costs little phase.
xnazn vn az vout vss sg13_hv_nmos w=3u l=0.45u ng=1
xpazn vn az_b vout vdd sg13_hv_pmos w=9u l=0.4u ng=3
xnazp vp az vcm vss sg13_hv_nmos w=3u l=0.45u ng=1
xpazp vp az_b vcm vdd sg13_hv_pmos w=9u l=0.4u ng=3

* FEEDBACK PLATE SWITCHES
* fb sees the same two gates as fa, both to vcm, so the two sides stay loaded alike.
xnfaz fa az vcm vss sg13_hv_nmos w=3u l=0.45u ng=1
xpfaz fa az_b vcm vdd sg13_hv_pmos w=9u l=0.4u ng=3
xnfamp fa amp vout vss sg13_hv_nmos w=3u l=0.45u ng=1
xpfamp fa amp_b vout vdd sg13_hv_pmos w=9u l=0.4u ng=3
xnfbz fb az vcm vss sg13_hv_nmos w=3u l=0.45u ng=1
xpfbz fb az_b vcm vdd sg13_hv_pmos w=9u l=0.4u ng=3
xnfbamp fb amp vcm vss sg13_hv_nmos w=3u l=0.45u ng=1
xpfbamp fb amp_b vcm vdd sg13_hv_pmos w=9u l=0.4u ng=3

.ends holt_gain_network
