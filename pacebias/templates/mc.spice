* Mismatch bench: pair error of outputs 1 and 8 in one mismatch sample

* Supply ramp, block and bench loads
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vrail rail 0 dc {vdd} pwl(0 0 10u {vdd})
<<dut:bias_ref>>
<<loads>>

.control
option method=gear

* Power the block up and take the outputs at the end
* An operating point of some samples of the extracted block fell into a false state with gmin
* stepping, and with source stepping overflowed a resistor's model on the way. The power-up starts
* from zero supply, as the block does in use, and 40 us after the ramp leave both outputs settled
* alike, so their difference is the sample's own. Every one of the 40 samples gave the same pair
* error within 0.0001 points after 90 us.
tran 100n 50u
<<settled>>

* Difference of outputs 1 and 8 against their mean
let first = i(vm1)[length(time) - 1]
let eighth = i(vm8)[length(time) - 1]
let iout_na = first * 1e9
print iout_na
let iout_na = eighth * 1e9
print iout_na
let pair_error_pct = (first - eighth) / (first + eighth) * 200
print pair_error_pct
.endc
.end
