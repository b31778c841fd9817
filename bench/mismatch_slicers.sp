receive slicers of one DQ with shorted inputs on the powered chain
.include corner.spice
.include cells.spice
.include slicers_stimulus.spice
.include mismatch.spice
.include bias_load.sp
.include slicer_clock_load.sp

* The supply ramps up from zero, because at ff the operating point of the trim varactors, whose drain is tied to their source, can fail.
Vsupply vdd 0 pwl(0 0 50p {vdd})
Vsupply_clock vdd_clock 0 {vdd}
Ireference iref 0 20u
Xbias vdd 0 iref ibias_pre ibias_gain ibias_strobe_pre ibias_strobe_gain byte_bias
Xstrobe_pre vdd 0 ibias_strobe_pre bias_load
Xstrobe_gain vdd 0 ibias_strobe_gain bias_load

* the null's state: short high, rx_preamp's tail off, the pad idle and VREF at its reset code
* With the tail off the pad and VREF only set the gates of an idle pair, so plain sources stand for them.
Vshort short 0 pwl(0 0 50p {vdd})
Vpad pad 0 0
Vvref vref 0 {vref}
xpre vdd 0 pad vref ibias_pre short prep pren rx_preamp
xgain vdd 0 prep pren ibias_gain gainp gainn rx_gain
xs0 vdd 0 gainp gainn ph0 short ta0 ta1 ta2 ta3 ta4 q0 qb0 rx_slicer
xs1 vdd 0 gainp gainn ph1 short tb0 tb1 tb2 tb3 tb4 q1 qb1 rx_slicer
xs2 vdd 0 gainp gainn ph2 short tc0 tc1 tc2 tc3 tc4 q2 qb2 rx_slicer
xs3 vdd 0 gainp gainn ph3 short td0 td1 td2 td3 td4 q3 qb3 rx_slicer

* the other seven DQs' slicer clocks on each phase
Xothers0 vdd 0 ph0 slicer_clock_load
Xothers1 vdd 0 ph1 slicer_clock_load
Xothers2 vdd 0 ph2 slicer_clock_load
Xothers3 vdd 0 ph3 slicer_clock_load

* decisions into the kit's INVx1, as des4to8's flip-flops load them
Xload_q0 0 vdd q0 q0_load INVx1_ASAP7_75t_R
Xload_q1 0 vdd q1 q1_load INVx1_ASAP7_75t_R
Xload_q2 0 vdd q2 q2_load INVx1_ASAP7_75t_R
Xload_q3 0 vdd q3 q3_load INVx1_ASAP7_75t_R

* differential test current into the slicer inputs, zero except where a threshold is ramped
Binject gainp gainn i = {inject_start}+({inject_stop}-{inject_start})*min(max((time-{ramp_start})/({ramp_stop}-{ramp_start}), 0), 1)

.options reltol=1e-3 klu
.control
run
set wr_singlescale
set wr_vecnames
wrdata slicers.data v(gainp) v(gainn) v(ph0) v(ph1) v(ph2) v(ph3) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
echo dunstrobe_run_complete
.endc
.end
