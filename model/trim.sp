HOLT trim and self-test capacitors, one AC run for the model's weights

* SUPPLY
vsup vdd 0 {vdd}

* REFERENCE PLATES IN OPPOSITE PHASE
* refp and refn swing against each other at the excitation edge, as the sensor plates do,
* so a group on refn draws the opposite charge.
vrefp refp 0 dc 0 ac 1
vrefn refn 0 dc 1.65 ac 1 180

* ONE TRIM BLOCK FOR EACH SETTING
* Code 0, each single bit and each sign of the self-test, with their selection inputs tied
* to the supplies. Each inp is held at the reset level through its own meter.
vhold hold 0 1.5
vmeter_code0 hold inp_code0 dc 0
xcode0 inp_code0 refp refn 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 vdd 0 holt_trim
vmeter_bit0 hold inp_bit0 dc 0
xbit0 inp_bit0 refp refn vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd 0 vdd 0 holt_trim
vmeter_bit1 hold inp_bit1 dc 0
xbit1 inp_bit1 refp refn 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd vdd 0 vdd 0 vdd 0 holt_trim
vmeter_bit2 hold inp_bit2 dc 0
xbit2 inp_bit2 refp refn 0 0 vdd 0 0 0 vdd vdd 0 vdd vdd vdd 0 vdd 0 vdd 0 holt_trim
vmeter_bit3 hold inp_bit3 dc 0
xbit3 inp_bit3 refp refn 0 0 0 vdd 0 0 vdd vdd vdd 0 vdd vdd 0 vdd 0 vdd 0 holt_trim
vmeter_bit4 hold inp_bit4 dc 0
xbit4 inp_bit4 refp refn 0 0 0 0 vdd 0 vdd vdd vdd vdd 0 vdd 0 vdd 0 vdd 0 holt_trim
vmeter_bit5 hold inp_bit5 dc 0
xbit5 inp_bit5 refp refn 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0 vdd 0 vdd 0 holt_trim
vmeter_test_p hold inp_test_p dc 0
xtest_p inp_test_p refp refn 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 vdd 0 holt_trim
vmeter_test_n hold inp_test_n dc 0
xtest_n inp_test_n refp refn 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd vdd 0 0 holt_trim

.control
set num_threads=1
op
ac lin 1 100k 100k

* WEIGHTS
* The charge drawn through inp, less that of code 0, in equivalent sensor imbalance:
* C on a reference plate moves as much charge as dC = C/2 on the sensor.
let omega = 2 * pi * 100k
let base = imag(i(vmeter_code0))
foreach setting bit0 bit1 bit2 bit3 bit4 bit5 test_p test_n
  let weight = (base - imag(i(vmeter_$setting))) / omega / 2 * 1e15
  echo "weight_ff_$setting = $&weight"
end
.endc
.end
