* Membrane sensor
* A membrane between two fixed plates, C+ and C- = C0/(1 -+ x), with C0 = 2 pF and
* C+ - C- = 2 dC, so C+ + C- grows as dC^2 (+236 fF at 500 fF). The control node dc
* carries dC in pF, and the node position carries x = 2 dC/(C0 + sqrt(C0^2 + 4 dC^2)),
* which has no pole at dC = 0.
* The plates are fixed 2 pF capacitors, and each plate's change enters as its own
* charge on a 1 pF capacitor whose far side follows sen. The charge of a plate
* follows v(sen) as well, because the sum of the plates changes with dC.

.subckt holt_membrane_sensor exp exn sen dc vss
.param c0=2
cplate_p exp sen 2p
cplate_n exn sen 2p

* POSITION AND PLATE CHANGES IN PF
bposition position vss v='2 * v(dc) / (c0 + sqrt(c0 * c0 + 4 * v(dc) * v(dc)))'
bchange_p change_p vss v='c0 * v(position) / (1 - v(position))'
bchange_n change_n vss v='-c0 * v(position) / (1 + v(position))'

* CHARGE OF EACH PLATE
bcharge_p drive_p vss v='v(sen) + v(change_p) * (v(exp) - v(sen))'
ccharge_p drive_p sen 1p
bcharge_n drive_n vss v='v(sen) + v(change_n) * (v(exn) - v(sen))'
ccharge_n drive_n sen 1p

* pad and wiring
cpad_exp exp vss 1p
cpad_exn exn vss 1p
cpad_sen sen vss 1p
.ends holt_membrane_sensor
