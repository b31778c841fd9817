write strobe path
* Run from a folder that holds corner.spi, cells.spi, stimulus.spi and profile.spi, as bench/strobe.py writes them.
* The supplies rise from zero after the start, so the run begins from the all-zero state (uic) and needs no operating point.
.include corner.spi
.include cells.spi
.include ../analog/strobe_slice.sp
.include channel_strobe.sp
.include channel_short.sp
.include dram.sp
.include stimulus.spi
.include profile.spi

* strobe path
Xwrite vdd_strobe 0 s0 s1 s2 s3 ph0 ph1 ph2 ph3 tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 tf3 serial strobe_t strobe_c strobe_write
Xdrive vdd_strobe 0 strobe_t strobe_c en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dqs_t_pad dqs_c_pad strobe_drive

* the dq mux shares the phases, with its inputs held low so that every phase sees the same load
Xdq_mux vdd_strobe 0 0 0 0 0 ph0 ph1 ph2 ph3 dq_serial tx_mux4

* pads, with the profile's channels in profile.spi
Cpad_t dqs_t_pad 0 200f
Cpad_c dqs_c_pad 0 200f

* dram, with its write termination set by the profile
Xdram dram_dq dram_dqs_t dram_dqs_c dram_term dram_drive dram_dq_level dram_dqs_t_level dram_dqs_c_level dram
Vdram_dq dram_dq 0 0

.options reltol=1e-3 klu
.control
tran 1p 10.4n 0 2p uic
wrdata strobe.txt v(serial) v(xwrite.delayed) v(strobe_t) v(strobe_c) v(dqs_t_pad) v(dqs_c_pad) v(dram_dqs_t) v(dram_dqs_c) i(vsupply_strobe)
echo dunstrobe_run_complete
.endc
.end
