.subckt holt_amp vp vn vout isrc vdd vss

* BIAS AND TAIL
xmb isrc isrc vss vss sg13_hv_nmos w=10u l=2u ng=2     $ 10 uA reference diode, 5 um fingers shared by every mirror
xmt tail isrc vss vss sg13_hv_nmos w=40u l=2u ng=8     $ 40 uA tail, slew about 9 V/us into Cc

* INPUT PAIR
xm1 d1 vn tail vss sg13_hv_nmos w=40u l=2u ng=4        $ near weak inversion, gm sets the GBW with Cc
xm2 n1 vp tail vss sg13_hv_nmos w=40u l=2u ng=4

* MIRROR LOAD
xm3 d1 d1 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4       $ same length and finger as xm6, so no systematic offset
xm4 n1 d1 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4

* OUTPUT STAGE
xm6 vout n1 vdd vdd sg13_hv_pmos w=180u l=0.5u ng=36   $ 9x the mirror, 180 uA, gm for the second pole
xm7 vout isrc vss vss sg13_hv_nmos w=180u l=2u ng=36   $ 18x the diode, 0.2 V saturation keeps the gain at 0.4 V

* MILLER COMPENSATION
xrz n1 nc vss rppd w=1u l=18u                          $ 4.7 kohm, puts the zero in the left half plane near the second pole
xcc nc vout cap_cmim w=54.8u l=54.8u                   $ 4.5 pF, trades GBW for output noise bandwidth

* WIRING
xwn1 n1 vss cparasitic c=20f                           $ Miller node route
xwout vout vss cparasitic c=30f                        $ output route to the network and the sampler
.ends holt_amp
