* dunstrobe model, receive chain gain, pole and noise
.include corner.spice

Vsupply vdd 0 {vdd}

* bench reference currents into the amplifiers' bias diodes
Ipreamp vdd ibias_preamp 20u
Igain vdd ibias_gain 20u

* pad and VREF at the read eye's middle, the pad carrying the small signal
Vpad pad 0 dc 0.2 ac 1
Vvref vref 0 dc 0.2

Xpreamp vdd 0 pad vref ibias_preamp 0 preamp_p preamp_n rx_preamp
Xgain vdd 0 preamp_p preamp_n ibias_gain gain_p gain_n rx_gain

* four slicers as the load, clock low, trim at mid code
Xslicer0 vdd 0 gain_p gain_n 0 0 0 0 0 0 vdd q0 qb0 rx_slicer
Xslicer1 vdd 0 gain_p gain_n 0 0 0 0 0 0 vdd q1 qb1 rx_slicer
Xslicer2 vdd 0 gain_p gain_n 0 0 0 0 0 0 vdd q2 qb2 rx_slicer
Xslicer3 vdd 0 gain_p gain_n 0 0 0 0 0 0 vdd q3 qb3 rx_slicer

.control
ac dec 40 1e8 4e10
let chain = mag(v(gain_p) - v(gain_n))
wrdata receive_ac.data chain
noise v(gain_p, gain_n) vpad dec 20 1e8 2e10 1
setplot noise2
print inoise_total onoise_total
echo dunstrobe_run_complete
.endc
.end
