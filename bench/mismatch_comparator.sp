calibration comparator threshold at the zq pin, found by a halving search
.include corner.spice
.include cells.spice
.include ../analog/cal_slice.sp
.include comparator_stimulus.spice
.include mismatch.spice

Vsupply VDD 0 {vdd}
Vup up 0 {vdd}
Vdown down 0 0

* the engine's clock through a kit inverter, high at time zero so that the comparator starts in precharge
Vclock clock_source 0 pulse({vdd} 0 {period/2} 20p 20p {period/2-20p} {period})
Rclock clock_source clock_input 100
Xclock_driver 0 VDD clock_input clk INVx2_ASAP7_75t_R

* halving search on the zq pin
* The search node integrates a current whose sign follows q and whose size halves every clock
* period, so the pin moves by span, span/2, span/4 and so on between decisions, as a successive
* approximation does. It holds at its start for the settling periods, while the dac's kickback
* builds up as in a calibration.
Csearch search 0 1n
Rsearch search start_level 1meg
Vstart start_level 0 {start_level}
Bsearch 0 search i = {1n*2*ln(2)*span/period}*pow(2, -(time-{search_start})/{period})
+ * u(time-{search_start}) * tanh(({vdd}/2-v(q))/20m)
Bzq zq 0 v = v(search)

Xcal VDD 0 clk up down k0 k1 k2 k3 k4 k5 trial0 trial1 trial2 trial3 trial4 trial5
+ pu0 pu1 pu2 pu3 pu4 pu5 zq q cal_slice

* q into an inverter of the kit INVx1's fins
Nq_load_n q_load q 0 0 nmos_rvt l=20n nfin=3 asej={3*1.08e-15} adej={3*1.08e-15} psej={3*8e-8} pdej={3*8e-8}
Nq_load_p q_load q VDD VDD pmos_rvt l=20n nfin=3 asej={3*1.08e-15} adej={3*1.08e-15} psej={3*8e-8} pdej={3*8e-8}
Cq_load q_load 0 {cwire*wires}

.control
run
set wr_singlescale
set wr_vecnames
wrdata comparator.data v(zq) v(xcal.ref) v(xcal.dac) v(clk) v(q)
echo dunstrobe_run_complete
.endc
.end
