.subckt holt_amp vp vn vout isrc vdd vss

* BIAS AND TAIL
xmb isrc isrc vss vss sg13_hv_nmos w=10u l=2u ng=2     $ 10 uA reference diode, 5 um fingers shared by every mirror
xmt tail isrc vss vss sg13_hv_nmos w=120u l=2u ng=24   $ 120 uA tail, slew about 9 V/us into Cc

* INPUT PAIR
* Autozero samples the first stage's thermal noise over the whole loop bandwidth, and that
* sample reaches vout three times over. Its variance goes as kT/Cc at a given phase margin,
* so the pair runs at 60 uA a side behind a 13.5 pF Cc, three times the first cut.
xm1 d1 vn tail vss sg13_hv_nmos w=120u l=2u ng=12      $ near weak inversion, gm sets the GBW with Cc
xm2 n1 vp tail vss sg13_hv_nmos w=120u l=2u ng=12

* MIRROR LOAD
xm3 d1 d1 vdd vdd sg13_hv_pmos w=60u l=0.5u ng=12      $ same length and finger as xm6, so no systematic offset
xm4 n1 d1 vdd vdd sg13_hv_pmos w=60u l=0.5u ng=12

* OUTPUT STAGE
xm6 vout n1 vdd vdd sg13_hv_pmos w=180u l=0.5u ng=36   $ 3x the mirror, 180 uA, gm for the second pole
xm7 vout isrc vss vss sg13_hv_nmos w=180u l=2u ng=36   $ 18x the diode, 0.2 V saturation keeps the gain at 0.4 V

* MILLER COMPENSATION
* A larger Rz puts the zero under the crossing, which lifts the loop bandwidth and the
* sampled noise with it. 2.2 kohm keeps the zero near the second pole.
xrz n1 nc vss rppd w=1u l=8.4u                         $ 2.2 kohm
xcc nc vout cap_cmim w=95u l=95u                       $ 13.5 pF

* WIRING
xwn1 n1 vss cparasitic c=20f                           $ Miller node route
xwout vout vss cparasitic c=30f                        $ output route to the network and the sampler
.ends holt_amp
