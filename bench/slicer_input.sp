rx_slicer input capacitance and short switch resistance
.include corner.sp
.include cells.sp

Vsupply VDD 0 {vdd}
Vclock clk 0 0
Vinput_p inp 0 dc 0.4 ac 1
Vinput_n inn 0 dc 0.4
Vshort short 0 0
Xdut VDD 0 inp inn clk short 0 0 0 0 VDD q qb rx_slicer
Xload_q 0 VDD q q_load INVx1_ASAP7_75t_R
Xload_qb 0 VDD qb qb_load INVx1_ASAP7_75t_R

* A gigaohm from every node to ground lets ngspice find the operating point of the slicers' varactors at 0 C, whose drain is tied to their source.
.option rshunt=1e9
.control
op
let vdd_level = v(VDD)
set vdd_value = $&vdd_level
ac lin 1 4e9 4e9
let input_low_ff = -imag(i(Vinput_p)) / (2 * pi * 4e9) * 1e15
print input_low_ff
alter Vclock dc = $vdd_value
ac lin 1 4e9 4e9
let input_high_ff = -imag(i(Vinput_p)) / (2 * pi * 4e9) * 1e15
print input_high_ff
alter Vclock dc = 0
alter Vshort dc = $vdd_value
alter Vinput_p dc = 0.305
alter Vinput_n dc = 0.295
op
let short_cm300_ohms = 0.01 / abs(i(Vinput_p))
print short_cm300_ohms
alter Vinput_p dc = 0.505
alter Vinput_n dc = 0.495
op
let short_cm500_ohms = 0.01 / abs(i(Vinput_p))
print short_cm500_ohms
echo dunstrobe_run_complete
.endc
.end
