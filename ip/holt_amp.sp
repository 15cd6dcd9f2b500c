.subckt holt_amp vp vn vout isrc vdd vss

* BIAS AND TAIL
xmb isrc isrc vss vss sg13_hv_nmos w=10u l=2u ng=2     $ 10 uA reference diode, 5 um fingers shared by every mirror
xmt tail isrc vss vss sg13_hv_nmos w=160u l=2u ng=32   $ 160 uA tail, slew about 9 V/us into Cc

* INPUT PAIR
* Autozero samples the first stage's thermal noise over the whole loop bandwidth, and that
* sample reaches vout three times over. Its variance goes as kT/Cc at a given phase margin,
* so the pair runs at 80 uA a side behind an 18 pF Cc, four times the first cut.
xm1 d1 vn tail vss sg13_hv_nmos w=160u l=2u ng=16      $ near weak inversion, gm sets the GBW with Cc
xm2 n1 vp tail vss sg13_hv_nmos w=160u l=2u ng=16

* MIRROR LOAD
xm3 d1 d1 vdd vdd sg13_hv_pmos w=80u l=0.5u ng=16      $ same length and finger as xm6, so no systematic offset
xm4 n1 d1 vdd vdd sg13_hv_pmos w=80u l=0.5u ng=16

* OUTPUT STAGE
xm6 vout n1 vdd vdd sg13_hv_pmos w=180u l=0.5u ng=36   $ 2.25x the mirror, 180 uA, gm for the second pole
xm7 vout isrc vss vss sg13_hv_nmos w=180u l=2u ng=36   $ 18x the diode, 0.2 V saturation keeps the gain at 0.4 V

* MILLER COMPENSATION
* A larger Rz puts the zero under the crossing, which lifts the loop bandwidth and the
* sampled noise with it. 1.65 kohm keeps the zero near the second pole.
xrz n1 nc vss rppd w=1u l=6.3u                         $ 1.65 kohm
* Four equal units, because MIM.g allows at most 5625 um^2 a device
xcc1 nc vout cap_cmim w=54.75u l=54.75u                $ 4.5 pF each, 18 pF in all
xcc2 nc vout cap_cmim w=54.75u l=54.75u
xcc3 nc vout cap_cmim w=54.75u l=54.75u
xcc4 nc vout cap_cmim w=54.75u l=54.75u
.ends holt_amp
