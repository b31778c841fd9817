receiver strobe path
.include corner.sp
.include cells.sp
.include stimulus.sp
.include bias_load.sp

vdd VDD 0 {vdd}
iref iref 0 20u
Xbyte VDD 0 iref ibias_preamp ibias_gain ibias_strobe_preamp ibias_strobe_gain byte_bias
Xload_preamp VDD 0 ibias_preamp bias_load
Xload_gain VDD 0 ibias_gain bias_load

* drivers and pads
Rdriver_true true_source true 40
Cpad_true true 0 200f
Rtermination_true true 0 60
Rdriver_complement complement_source complement 40
Cpad_complement complement 0 200f
Rtermination_complement complement 0 60

* chain as wired in strobe_read
vdd_chain vdd_chain 0 {vdd}
Xpreamp vdd_chain 0 true complement ibias_strobe_preamp 0 prep pren rx_preamp
Xgain vdd_chain 0 prep pren ibias_strobe_gain gainp gainn rx_gain
vdd_square vdd_square 0 {vdd}
Xsquarer vdd_square 0 gainp gainn square rx_squarer
Xdelay_line_input 0 VDD square VDD delay_line_input NAND2x1_ASAP7_75t_R

* A gigaohm from every node to ground and a tenfold device gmin keep the operating point defined at 0 C, where some nodes are held only by leakage.
.option rshunt=1e9 gmin=1e-10
.control
op
let idd_squarer_balanced_ua = -i(vdd_square)*1e6
print idd_squarer_balanced_ua
run
let idd_square = -i(vdd_square)
let differential = v(true)-v(complement)
set wr_singlescale
set wr_vecnames
wrdata strobe.txt v(square) differential v(gainp) v(gainn) idd_square
echo dunstrobe_run_complete
.endc
.end
