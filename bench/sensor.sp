* Bench sensor
* The plates see 2 pF + dC and 2 pF - dC (base 2 pF). The fixed parts are
* plain capacitors, and dC enters as its charge dC (v(exp) - v(exn)) on a 1 pF
* capacitor whose far side follows sen, so it adds no load to sen. The control
* node dc carries dC in pF. A capacitor given by an expression did the same
* but slowed the transient about tenfold.

.subckt holt_sensor exp exn sen dc vss pad_sen=1p base=2p
csense_p exp sen {base}
csense_n exn sen {base}
bdelta drive vss v='v(sen) + (v(exp) - v(exn)) * v(dc)'
cdelta drive sen 1p

* pad and wiring
cpad_exp exp vss 1p
cpad_exn exn vss 1p
cpad_sen sen vss {pad_sen}
.ends holt_sensor
