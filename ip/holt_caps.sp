.subckt holt_caps inp inn outp outn sense vss

* FEEDBACK ON INP
* Cfb = 6.6 pF in twelve 0.55 pF units, all from outn, so the signal charge sets
* Vod = 2 Q/Cfb whatever else hangs on inp. Top plates on the summing node.
xfb1 inp outn cap_cmim w=19.095u l=19.095u
xfb2 inp outn cap_cmim w=19.095u l=19.095u
xfb3 inp outn cap_cmim w=19.095u l=19.095u
xfb4 inp outn cap_cmim w=19.095u l=19.095u
xfb5 inp outn cap_cmim w=19.095u l=19.095u
xfb6 inp outn cap_cmim w=19.095u l=19.095u
xfb7 inp outn cap_cmim w=19.095u l=19.095u
xfb8 inp outn cap_cmim w=19.095u l=19.095u
xfb9 inp outn cap_cmim w=19.095u l=19.095u
xfb10 inp outn cap_cmim w=19.095u l=19.095u
xfb11 inp outn cap_cmim w=19.095u l=19.095u
xfb12 inp outn cap_cmim w=19.095u l=19.095u

* COMMON-MODE HOLD ON INN
* inn sees the output common mode alone, through Ck from each output, and divides it
* down with Cn as inp does through Cfb and its own load Cx_p. The output common-mode
* deviation d then reaches Vod as c d, c = 2 (1 - k_n/k_p), k_p = Cfb/(Cfb + Cx_p),
* k_n = 2 Ck/(2 Ck + Cx_n). Cx_p moves from 4.8 pF to 7.9 pF over the sensor range and
* the MIM corners move k_p against the fixed sensor, so Cn is half a unit above k_n = k_p
* to centre c over both. c is +0.07 with the bench sensor at typical, +0.27 and -0.21 at
* the ends of the sensor range, and +0.32 to -0.32 over the corners.
xkp1 inn outp cap_cmim w=19.095u l=19.095u $ Ck 1.65 pF
xkp2 inn outp cap_cmim w=19.095u l=19.095u
xkp3 inn outp cap_cmim w=19.095u l=19.095u
xkn1 inn outn cap_cmim w=19.095u l=19.095u $ Ck 1.65 pF
xkn2 inn outn cap_cmim w=19.095u l=19.095u
xkn3 inn outn cap_cmim w=19.095u l=19.095u
xcn1 inn vss cap_cmim w=19.095u l=19.095u $ Cn 3.0 pF, with about 0.2 pF of OTA gate and switches
xcn2 inn vss cap_cmim w=19.095u l=19.095u
xcn3 inn vss cap_cmim w=19.095u l=19.095u
xcn4 inn vss cap_cmim w=19.095u l=19.095u
xcn5 inn vss cap_cmim w=19.095u l=19.095u
xcn6 inn vss cap_cmim w=13.5u l=13.5u $ half unit

* OUTPUT BALANCE
* outn carries Cfb in series with the load of inp, about 3.1 pF once the differential loop
* runs out of gain, and outp would carry none of it. A common-mode disturbance then moved
* the outputs apart above 1 MHz, and c rose from 0.07 at 100 kHz to 0.42 at 10 MHz.
* 3.3 pF on outp keeps c between 0.05 and 0.07 up to 30 MHz with the bench sensor, and
* it took the integrator's noise term from 193 uV to 137 uV at typical and 125 C.
xbal1 outp vss cap_cmim w=19.095u l=19.095u
xbal2 outp vss cap_cmim w=19.095u l=19.095u
xbal3 outp vss cap_cmim w=19.095u l=19.095u
xbal4 outp vss cap_cmim w=19.095u l=19.095u
xbal5 outp vss cap_cmim w=19.095u l=19.095u
xbal6 outp vss cap_cmim w=19.095u l=19.095u

* COMMON-MODE SENSE
* The CMFB pairs of holt_ota see the mean of the two outputs. 1 Mohm costs the OTA 20 dB
* of DC gain, but a larger network lags the outputs within a frame and bends Vod.
* The kT/C of this node moves the output common mode and so reaches Vod through c.
* 1.1 pF across each resistor holds it near 50 uV rms at 125 C. Top plates on sense.
xsp outp sense vss rhigh w=0.5u l=340u $ 1 Mohm
xsn outn sense vss rhigh w=0.5u l=340u
xcsp1 sense outp cap_cmim w=19.095u l=19.095u
xcsp2 sense outp cap_cmim w=19.095u l=19.095u
xcsn1 sense outn cap_cmim w=19.095u l=19.095u
xcsn2 sense outn cap_cmim w=19.095u l=19.095u
.ends holt_caps
