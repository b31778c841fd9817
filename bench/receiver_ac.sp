receiver preamplifier ac
.include corner.sp
.include bias_load.sp

vdd VDD 0 {vdd}
iref iref 0 20u
Xbyte VDD 0 iref ibias_preamp ibias_gain ibias_strobe_preamp ibias_strobe_gain byte_bias
Xload_strobe_preamp VDD 0 ibias_strobe_preamp bias_load
Xload_strobe_gain VDD 0 ibias_strobe_gain bias_load

vinp inp 0 dc 0.21 ac 0.5
vinn inn 0 dc 0.21 ac -0.5
vdd_chain vdd_chain 0 {vdd}
Xpreamp vdd_chain 0 inp inn ibias_preamp 0 prep pren rx_preamp
Xgain vdd_chain 0 prep pren ibias_gain gainp gainn rx_gain

* A gigaohm from every node to ground and a tenfold device gmin keep the operating point defined at 0 C, where some nodes are held only by leakage.
.option rshunt=1e9 gmin=1e-10
.control
alter vinp dc = 0.1
alter vinn dc = 0.1
op
let preamp_cm_100 = (v(prep)+v(pren))/2
print preamp_cm_100
ac dec 40 1e8 1e11
let preamp_real = real(v(prep)-v(pren))
let preamp_imaginary = imag(v(prep)-v(pren))
wrdata ac_100.txt preamp_real preamp_imaginary
alter vinp dc = 0.21
alter vinn dc = 0.21
op
let preamp_cm_210 = (v(prep)+v(pren))/2
let gain_cm_210 = (v(gainp)+v(gainn))/2
let idd_chain_ua = -i(vdd_chain)*1e6
print preamp_cm_210 gain_cm_210 idd_chain_ua
ac dec 40 1e8 1e11
let preamp_real = real(v(prep)-v(pren))
let preamp_imaginary = imag(v(prep)-v(pren))
let input_imaginary = imag(i(vinp))
meas ac input_imaginary_4g find input_imaginary at=4e9
wrdata ac_210.txt preamp_real preamp_imaginary
alter vinp dc = 0.45
alter vinn dc = 0.45
op
let preamp_cm_450 = (v(prep)+v(pren))/2
print preamp_cm_450
ac dec 40 1e8 1e11
let preamp_real = real(v(prep)-v(pren))
let preamp_imaginary = imag(v(prep)-v(pren))
wrdata ac_450.txt preamp_real preamp_imaginary
echo dunstrobe_run_complete
.endc
.end
