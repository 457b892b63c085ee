* Mismatch bench: pair error of outputs 1 and 8 in one mismatch sample
* Written by pacebias schematics from build/sizing/bias_ref.json. Change the template pacebias/templates/mc.spice rather than this file.

* Supply ramp, block and bench loads
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vrail rail 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 out1 out2 out3 out4 out5 out6 out7 out8 bias_ref
vm1 l1 out1 0 ac 0
xload1 l1 l1 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm2 l2 out2 0 ac 0
xload2 l2 l2 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm3 l3 out3 0 ac 0
xload3 l3 l3 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm4 l4 out4 0 ac 0
xload4 l4 l4 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm5 l5 out5 0 ac 0
xload5 l5 l5 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm6 l6 out6 0 ac 0
xload6 l6 l6 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm7 l7 out7 0 ac 0
xload7 l7 l7 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
vm8 l8 out8 0 ac 0
xload8 l8 l8 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1

.control
option method=gear

* Power the block up and take the outputs at the end
* An operating point of some samples of the extracted block fell into a false state with gmin
* stepping, and with source stepping overflowed a resistor's model on the way. The power-up starts
* from zero supply, as the block does in use, and 40 us after the ramp leave both outputs settled
* alike, so their difference is the sample's own. Every one of the 40 samples gave the same pair
* error within 0.0001 points after 90 us.
tran 100n 50u
* Void the run unless RB and RC each hold half the voltage that the tool predicts at tt,
* and within the rails
let rb_v = v(xdut.rb)[length(time) - 1]
print rb_v
if rb_v lt 0.04
  echo "Error: RB holds under 0.04 V, half its prediction, so the block rests at zero"
end
if rb_v gt v(vdd)[length(time) - 1]
  echo "Error: RB lies above the rail, so the operating point is false"
end
let rc_v = v(xdut.rc)[length(time) - 1]
print rc_v
if rc_v lt 0.34
  echo "Error: RC holds under 0.34 V, half its prediction, so the block rests at zero"
end
if rc_v gt v(vdd)[length(time) - 1]
  echo "Error: RC lies above the rail, so the operating point is false"
end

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
