* dunstrobe model, driver legs against pad voltage
.include corner.spice

Vsupply vdd 0 {vdd}
Vpad pad 0 dc 0 ac 1

* controls
Vselect_din select_din 0 1
Bdin din 0 v=v(vdd)*v(select_din)
Ven en vdd 0
Vodt odt 0 0
Vselect_pu0 select_pu0 0 0
Vselect_pu1 select_pu1 0 0
Vselect_pu2 select_pu2 0 0
Vselect_pu3 select_pu3 0 0
Vselect_pu4 select_pu4 0 0
Vselect_pu5 select_pu5 0 0
Vselect_pd0 select_pd0 0 0
Vselect_pd1 select_pd1 0 0
Vselect_pd2 select_pd2 0 0
Vselect_pd3 select_pd3 0 0
Vselect_pd4 select_pd4 0 0
Vselect_pd5 select_pd5 0 0
Bpu0 pu0 0 v=v(vdd)*v(select_pu0)
Bpu1 pu1 0 v=v(vdd)*v(select_pu1)
Bpu2 pu2 0 v=v(vdd)*v(select_pu2)
Bpu3 pu3 0 v=v(vdd)*v(select_pu3)
Bpu4 pu4 0 v=v(vdd)*v(select_pu4)
Bpu5 pu5 0 v=v(vdd)*v(select_pu5)
Bpd0 pd0 0 v=v(vdd)*v(select_pd0)
Bpd1 pd1 0 v=v(vdd)*v(select_pd1)
Bpd2 pd2 0 v=v(vdd)*v(select_pd2)
Bpd3 pd3 0 v=v(vdd)*v(select_pd3)
Bpd4 pd4 0 v=v(vdd)*v(select_pd4)
Bpd5 pd5 0 v=v(vdd)*v(select_pd5)

Xdriver vdd 0 din en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad tx_pod

.control
* one pull-up leg at a time, pad swept past both rails
alter vselect_din dc = 1
alter vselect_pu0 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pullup0.data i(vpad)
alter vselect_pu0 dc = 0
alter vselect_pu1 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pullup1.data i(vpad)
alter vselect_pu1 dc = 0
alter vselect_pu2 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pullup2.data i(vpad)
alter vselect_pu2 dc = 0
alter vselect_pu3 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pullup3.data i(vpad)
alter vselect_pu3 dc = 0
alter vselect_pu4 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pullup4.data i(vpad)
alter vselect_pu4 dc = 0
alter vselect_pu5 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pullup5.data i(vpad)
alter vselect_pu5 dc = 0

* one pull-down leg at a time
alter vselect_din dc = 0
alter vselect_pd0 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pulldown0.data i(vpad)
alter vselect_pd0 dc = 0
alter vselect_pd1 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pulldown1.data i(vpad)
alter vselect_pd1 dc = 0
alter vselect_pd2 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pulldown2.data i(vpad)
alter vselect_pd2 dc = 0
alter vselect_pd3 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pulldown3.data i(vpad)
alter vselect_pd3 dc = 0
alter vselect_pd4 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pulldown4.data i(vpad)
alter vselect_pd4 dc = 0
alter vselect_pd5 dc = 1
dc vpad -0.2 0.95 0.005
wrdata pulldown5.data i(vpad)

* both banks off, the legs' leakage
alter vselect_pd5 dc = 0
dc vpad -0.2 0.95 0.005
wrdata idle.data i(vpad)

* the driver's capacitance at the pad at mid swing, every leg off and then every leg selected
let half = @vsupply[dc] / 2
alter vpad dc = $&half
ac lin 1 2e9 2e9
let pad_off_farad = -imag(i(vpad)) / (2 * pi * frequency)
print pad_off_farad
alter vselect_pu0 dc = 1
alter vselect_pu1 dc = 1
alter vselect_pu2 dc = 1
alter vselect_pu3 dc = 1
alter vselect_pu4 dc = 1
alter vselect_pu5 dc = 1
alter vselect_pd0 dc = 1
alter vselect_pd1 dc = 1
alter vselect_pd2 dc = 1
alter vselect_pd3 dc = 1
alter vselect_pd4 dc = 1
alter vselect_pd5 dc = 1
ac lin 1 2e9 2e9
let pad_selected_farad = -imag(i(vpad)) / (2 * pi * frequency)
print pad_selected_farad
echo dunstrobe_run_complete
.endc
.end
