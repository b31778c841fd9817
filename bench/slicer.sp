rx_slicer decisions over stepped input differentials
.include corner.sp
.include cells.sp
.include stimulus.sp

* The supply ramps up from zero, because at ff the operating point of the trim varactors, whose drain is tied to their source, can fail.
Vsupply VDD 0 pwl(0 0 50p {vdd})

* clock through two kit inverters
Bclock clock_source 0 V = {vdd}/2*(1+tanh(6*sin(2*pi*(time-{first_rise})/{period})))
Xclock_first 0 VDD clock_source clock_middle INVx2_ASAP7_75t_R
Xclock_second 0 VDD clock_middle clock_drive INVx4_ASAP7_75t_R
Vclock_sense clock_drive clk 0

* inputs through the source resistance
Rsource_p source_p inp 1500
Rsource_n source_n inn 1500

Xdut VDD 0 inp inn clk short trim0 trim1 trim2 trim3 trim4 q qb rx_slicer
Xload_q 0 VDD q q_load INVx1_ASAP7_75t_R
Xload_qb 0 VDD qb qb_load INVx1_ASAP7_75t_R

.control
run
set wr_singlescale
set wr_vecnames
wrdata slicer.txt v(clk) v(q) v(qb) i(Vclock_sense)
echo dunstrobe_run_complete
.endc
.end
