receiver read chain with four clocked slicers
.include corner.sp
.include cells.sp
.include stimulus.sp
.include bias_load.sp

vdd VDD 0 {vdd}
iref iref 0 20u

* bias
Xbyte VDD 0 iref ibias_preamp ibias_gain ibias_strobe_preamp ibias_strobe_gain byte_bias
Xload_strobe_preamp VDD 0 ibias_strobe_preamp bias_load
Xload_strobe_gain VDD 0 ibias_strobe_gain bias_load

* driver, channel and pad
Rdriver dram channel 40
Cchannel channel 0 1p
Rchannel channel pad 10
Cpad pad 0 200f
Rtermination pad 0 60
Rvref vref_source vref 2k
Cvref vref 0 2p

* chain as wired in dq_read
vdd_chain vdd_chain 0 {vdd}
Xpreamp vdd_chain 0 pad vref ibias_preamp short prep pren rx_preamp
Xgain vdd_chain 0 prep pren ibias_gain gainp gainn rx_gain
Xslicer0 VDD 0 gainp gainn rph0 short 0 0 0 0 VDD q0 qb0 rx_slicer
Xslicer1 VDD 0 gainp gainn rph1 short 0 0 0 0 VDD q1 qb1 rx_slicer
Xslicer2 VDD 0 gainp gainn rph2 short 0 0 0 0 VDD q2 qb2 rx_slicer
Xslicer3 VDD 0 gainp gainn rph3 short 0 0 0 0 VDD q3 qb3 rx_slicer

* receive phases
* Each phase is a tanh of a sine, which has no breakpoints, squared by a kit inverter.
Bphase0 phase0 0 V = {vdd}/2*(1-tanh(6*sin(2*pi*2e9*(time-{first_sample}))))
Bphase1 phase1 0 V = {vdd}/2*(1-tanh(6*sin(2*pi*2e9*(time-{first_sample}-125e-12))))
Bphase2 phase2 0 V = {vdd}/2*(1-tanh(6*sin(2*pi*2e9*(time-{first_sample}-250e-12))))
Bphase3 phase3 0 V = {vdd}/2*(1-tanh(6*sin(2*pi*2e9*(time-{first_sample}-375e-12))))
Xdrive0 0 VDD phase0 rph0 INVx2_ASAP7_75t_R
Xdrive1 0 VDD phase1 rph1 INVx2_ASAP7_75t_R
Xdrive2 0 VDD phase2 rph2 INVx2_ASAP7_75t_R
Xdrive3 0 VDD phase3 rph3 INVx2_ASAP7_75t_R

* decision loads
Xload_q0 0 VDD q0 q0_load INVx1_ASAP7_75t_R
Xload_q1 0 VDD q1 q1_load INVx1_ASAP7_75t_R
Xload_q2 0 VDD q2 q2_load INVx1_ASAP7_75t_R
Xload_q3 0 VDD q3 q3_load INVx1_ASAP7_75t_R
Xload_qb0 0 VDD qb0 qb0_load INVx1_ASAP7_75t_R
Xload_qb1 0 VDD qb1 qb1_load INVx1_ASAP7_75t_R
Xload_qb2 0 VDD qb2 qb2_load INVx1_ASAP7_75t_R
Xload_qb3 0 VDD qb3 qb3_load INVx1_ASAP7_75t_R

* A gigaohm from every node to ground and a tenfold device gmin let ngspice find the operating point of the slicers' varactors, whose drain is tied to their source.
.option rshunt=1e9 gmin=1e-10
.control
op
let bias_preamp0_ua = i(v.xbyte.vsense_preamp0)*1e6
let bias_preamp1_ua = i(v.xbyte.vsense_preamp1)*1e6
let bias_preamp2_ua = i(v.xbyte.vsense_preamp2)*1e6
let bias_preamp3_ua = i(v.xbyte.vsense_preamp3)*1e6
let bias_preamp4_ua = i(v.xbyte.vsense_preamp4)*1e6
let bias_preamp5_ua = i(v.xbyte.vsense_preamp5)*1e6
let bias_preamp6_ua = i(v.xbyte.vsense_preamp6)*1e6
let bias_preamp7_ua = i(v.xbyte.vsense_preamp7)*1e6
let bias_gain0_ua = i(v.xbyte.vsense_gain0)*1e6
let bias_gain1_ua = i(v.xbyte.vsense_gain1)*1e6
let bias_gain2_ua = i(v.xbyte.vsense_gain2)*1e6
let bias_gain3_ua = i(v.xbyte.vsense_gain3)*1e6
let bias_gain4_ua = i(v.xbyte.vsense_gain4)*1e6
let bias_gain5_ua = i(v.xbyte.vsense_gain5)*1e6
let bias_gain6_ua = i(v.xbyte.vsense_gain6)*1e6
let bias_gain7_ua = i(v.xbyte.vsense_gain7)*1e6
let bias_strobe_preamp_ua = i(v.xbyte.vsense_strobe_preamp)*1e6
let bias_strobe_gain_ua = i(v.xbyte.vsense_strobe_gain)*1e6
print bias_preamp0_ua bias_preamp1_ua bias_preamp2_ua bias_preamp3_ua bias_preamp4_ua bias_preamp5_ua bias_preamp6_ua bias_preamp7_ua bias_gain0_ua bias_gain1_ua bias_gain2_ua bias_gain3_ua bias_gain4_ua bias_gain5_ua bias_gain6_ua bias_gain7_ua bias_strobe_preamp_ua bias_strobe_gain_ua
let idd_chain_op_ua = -i(vdd_chain)*1e6
print idd_chain_op_ua
run
let idd_chain = -i(vdd_chain)
set wr_singlescale
set wr_vecnames
wrdata receiver.txt v(pad) v(vref) v(gainp) v(gainn) v(rph0) v(rph1) v(rph2) v(rph3) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3) idd_chain
echo dunstrobe_run_complete
.endc
.end
