dunstrobe lane short write

* corner, kit cells and stimulus
.include corner.spice
.include cells.spice
.include short_stimulus.spice

* slices, channels and dram
.include ../analog/dq_slice.sp
.include ../analog/strobe_slice.sp
.include channel_short.sp
.include dram.sp

* supplies
Vsupply_dq vdd_dq 0 pwl(0 0 200p {vdd})
Vsupply_dqs vdd_dqs 0 pwl(0 0 200p {vdd})
Vsupply_clock vdd_clock 0 pwl(0 0 200p {vdd})
Vtie tie_high 0 pwl(0 0 200p {vdd})

* transmit halves
Xdq_write vdd_dq 0 d0 d1 d2 d3 ph0 ph1 ph2 ph3 en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ dq_pad dq_write
Xdqs_write vdd_dqs 0 s0 s1 s2 s3 ph0 ph1 ph2 ph3 tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 tf3
+ strobe_serial strobe_t strobe_c strobe_write
Xdqs_drive vdd_dqs 0 strobe_t strobe_c en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ dqs_t_pad dqs_c_pad strobe_drive

* pads and channels
Cpad_dq dq_pad 0 200f
Cpad_dqs_t dqs_t_pad 0 200f
Cpad_dqs_c dqs_c_pad 0 200f
Xchannel dq_pad dram_dq channel_short
Xchannel_t dqs_t_pad dram_dqs_t channel_short
Xchannel_c dqs_c_pad dram_dqs_c channel_short

.options reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames
run
wrdata short.txt v(dram_dq) v(dram_dqs_t) v(dram_dqs_c) v(strobe_serial) v(xdqs_write.delayed) i(vsupply_dq) i(vsupply_dqs)
echo dunstrobe_run_complete
.endc
.end
