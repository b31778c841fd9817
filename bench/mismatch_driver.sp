driver impedance at half supply at the calibrated codes
.include corner.spice
.include driver_stimulus.spice
.include mismatch.spice

Vsupply VDD 0 {vdd}
Vdin din 0 {vdd}
Ven en 0 {vdd}
Vodt odt 0 0
Vpad pad 0 {vdd/2}
Xdriver VDD 0 din en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad tx_pod

.control
op
let pullup_current = i(Vpad)
print pullup_current
alter Vdin dc = 0
op
let pulldown_current = i(Vpad)
print pulldown_current
echo dunstrobe_run_complete
.endc
.end
