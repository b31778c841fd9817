receive chain of one DQ, its input offset at the pad against VREF
.include corner.spice
.include mismatch.spice
.include bias_load.sp

.param vref={vdd/4}
Vsupply vdd 0 {vdd}
Ireference iref 0 20u
Xbias vdd 0 iref ibias_pre ibias_gain ibias_strobe_pre ibias_strobe_gain byte_bias
Xstrobe_pre vdd 0 ibias_strobe_pre bias_load
Xstrobe_gain vdd 0 ibias_strobe_gain bias_load

* the pad swept about VREF, the chain in a read with short low
Vshort short 0 0
Vvref vref 0 {vref}
Vsweep sweep 0 0
Bpad pad 0 v = {vref}+v(sweep)
xpre vdd 0 pad vref ibias_pre short prep pren rx_preamp
xgain vdd 0 prep pren ibias_gain gainp gainn rx_gain

.options rshunt=1e9
.control
dc Vsweep -0.06 0.06 0.5m
let difference = v(gainp)-v(gainn)
set wr_singlescale
set wr_vecnames
wrdata chain.data difference
echo dunstrobe_run_complete
.endc
.end
