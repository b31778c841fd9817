* dunstrobe model, mux and driver launch into a resistive load
.include corner.spice
.include cells.spice
.include codes.spice

Vsupply vdd 0 {vdd}
Vclock vdd_clock 0 {vdd}
Ven en vdd 0
Vodt odt 0 0

* four 2 GHz phases, ph0 rising at 562.5 ps, so that no phase sits at mid-rail at time 0, through kit inverters
Bphase0 phase0_source 0 v={vdd/2}*(1-tanh(4*sin(1.2566371e10*(time-562.5e-12)))/0.99932930)
Bphase1 phase1_source 0 v={vdd/2}*(1-tanh(4*sin(1.2566371e10*(time-687.5e-12)))/0.99932930)
Bphase2 phase2_source 0 v={vdd/2}*(1-tanh(4*sin(1.2566371e10*(time-812.5e-12)))/0.99932930)
Bphase3 phase3_source 0 v={vdd/2}*(1-tanh(4*sin(1.2566371e10*(time-937.5e-12)))/0.99932930)
Xphase0_a 0 vdd_clock phase0_source phase0_b INVx2_ASAP7_75t_R
Xphase0_c 0 vdd_clock phase0_b ph0 INVx4_ASAP7_75t_R
Xphase1_a 0 vdd_clock phase1_source phase1_b INVx2_ASAP7_75t_R
Xphase1_c 0 vdd_clock phase1_b ph1 INVx4_ASAP7_75t_R
Xphase2_a 0 vdd_clock phase2_source phase2_b INVx2_ASAP7_75t_R
Xphase2_c 0 vdd_clock phase2_b ph2 INVx4_ASAP7_75t_R
Xphase3_a 0 vdd_clock phase3_source phase3_b INVx2_ASAP7_75t_R
Xphase3_c 0 vdd_clock phase3_b ph3 INVx4_ASAP7_75t_R
Cwire_phase0_b phase0_b 0 {cwire*wires}
Cwire_phase1_b phase1_b 0 {cwire*wires}
Cwire_phase2_b phase2_b 0 {cwire*wires}
Cwire_phase3_b phase3_b 0 {cwire*wires}
Cwire_ph0 ph0 0 {cwire*wires}
Cwire_ph1 ph1 0 {cwire*wires}
Cwire_ph2 ph2 0 {cwire*wires}
Cwire_ph3 ph3 0 {cwire*wires}

* a 1000 nibble, so each pad edge belongs to one phase however long the launch
Xmux vdd 0 vdd 0 0 0 ph0 ph1 ph2 ph3 serial tx_mux4
Xdriver vdd 0 serial en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad tx_pod
Rload pad 0 50

.control
tran 1p 3n 0 1p
wrdata launch.data v(ph0) v(ph1) v(ph2) v(ph3) v(serial) v(pad)
echo dunstrobe_run_complete
.endc
.end
