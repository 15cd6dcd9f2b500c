.subckt holt_caps inp inn outp outn refp refn vss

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

* WIRE LOADS
xwip inp vss cparasitic c=20f $ top-plate route across the array
xwin inn vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends holt_caps
