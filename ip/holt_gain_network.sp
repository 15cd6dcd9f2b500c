.subckt holt_gain_network outp outn vp vn vout vcm az az_b amp amp_b vdd vss

* C1, EIGHT UNITS A SIDE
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
xc1n8 vn outn cap_cmim w=18.2u l=18.2u
xc1p1 vp outp cap_cmim w=18.2u l=18.2u
xc1p2 vp outp cap_cmim w=18.2u l=18.2u
xc1p3 vp outp cap_cmim w=18.2u l=18.2u
xc1p4 vp outp cap_cmim w=18.2u l=18.2u
xc1p5 vp outp cap_cmim w=18.2u l=18.2u
xc1p6 vp outp cap_cmim w=18.2u l=18.2u
xc1p7 vp outp cap_cmim w=18.2u l=18.2u
xc1p8 vp outp cap_cmim w=18.2u l=18.2u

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

* WIRING
xwvn vn vss cparasitic c=20f                 $ summing node route, matched on vp
xwvp vp vss cparasitic c=20f
xwfa fa vss cparasitic c=10f
xwfb fb vss cparasitic c=10f
.ends holt_gain_network
