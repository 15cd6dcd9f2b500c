.subckt holt_caps inp inn outp outn refp refn sense vss

* FEEDBACK
* Unit cells of 0.55 pF, six per side for 3.3 pF. The top plate is on the summing node.
xfp1 inp outn cap_cmim w=19.095u l=19.095u
xfp2 inp outn cap_cmim w=19.095u l=19.095u
xfp3 inp outn cap_cmim w=19.095u l=19.095u
xfp4 inp outn cap_cmim w=19.095u l=19.095u
xfp5 inp outn cap_cmim w=19.095u l=19.095u
xfp6 inp outn cap_cmim w=19.095u l=19.095u
xfn1 inn outp cap_cmim w=19.095u l=19.095u
xfn2 inn outp cap_cmim w=19.095u l=19.095u
xfn3 inn outp cap_cmim w=19.095u l=19.095u
xfn4 inn outp cap_cmim w=19.095u l=19.095u
xfn5 inn outp cap_cmim w=19.095u l=19.095u
xfn6 inn outp cap_cmim w=19.095u l=19.095u

* REFERENCE PAIR
* Unit cells of 0.5 pF, four for each 2.0 pF capacitor.
xrp1 inn refp cap_cmim w=18.205u l=18.205u
xrp2 inn refp cap_cmim w=18.205u l=18.205u
xrp3 inn refp cap_cmim w=18.205u l=18.205u
xrp4 inn refp cap_cmim w=18.205u l=18.205u
xrn1 inn refn cap_cmim w=18.205u l=18.205u
xrn2 inn refn cap_cmim w=18.205u l=18.205u
xrn3 inn refn cap_cmim w=18.205u l=18.205u
xrn4 inn refn cap_cmim w=18.205u l=18.205u

* BALANCE
* Two 0.5 pF cells match the pad capacitance on the sensor input.
xb1 inn vss cap_cmim w=18.205u l=18.205u
xb2 inn vss cap_cmim w=18.205u l=18.205u

* COMMON-MODE SENSE
* The CMFB pairs of holt_ota see the mean of the two outputs. With one output each, the
* output common mode rose by 9 mV at full scale at fast_cold, and the imbalance of the
* input capacitances turned that into a bend of Vod. 1 Mohm costs the OTA 20 dB of DC
* gain, but a larger network lags the outputs within a frame and bends Vod again.
xsp outp sense vss rhigh w=0.5u l=340u $ 1 Mohm
xsn outn sense vss rhigh w=0.5u l=340u
xcsp outp sense cap_cmim w=8.2u l=8.2u $ 100 fF
xcsn outn sense cap_cmim w=8.2u l=8.2u

* WIRE LOADS
xwip inp vss cparasitic c=20f $ top-plate route across the array
xwin inn vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwsense sense vss cparasitic c=10f
.ends holt_caps
