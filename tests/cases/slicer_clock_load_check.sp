slicer clock load against seven rx_slicers
.include corner.spice
.include ../../bench/slicer_clock_load.sp

* rx_div's phase buffer
.subckt phase_buffer VDD VSS in out
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nfirst_n first in VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nfirst_p first in VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nsecond_n second first VSS VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Nsecond_p second first VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Nout_n out second VSS VSS nmos_rvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter}
Nout_p out second VDD VDD pmos_rvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter}
Cw_first first VSS {cwire*wires}
Cw_second second VSS {cwire*wires}
Cw_out out VSS {cwire*wires}
.ends phase_buffer

Vsupply VDD 0 {vdd}
.csparam threshold={vdd/2}
Bclock clock 0 v={vdd/2*(1+tanh(3.7*sin(2*pi*2e9*time)))}
Vinput_high input_high_source 0 0.45
Vinput_low input_low_source 0 0.41
Rinput_high input_high_source input_high 1.5k
Rinput_low input_low_source input_low 1.5k

* seven slicers, alternate decisions, mid trim
Xslicers VDD 0 clock slicers phase_buffer
Xs1 VDD 0 input_high input_low slicers 0 0 0 0 0 VDD q1 qb1 rx_slicer
Xs2 VDD 0 input_low input_high slicers 0 0 0 0 0 VDD q2 qb2 rx_slicer
Xs3 VDD 0 input_high input_low slicers 0 0 0 0 0 VDD q3 qb3 rx_slicer
Xs4 VDD 0 input_low input_high slicers 0 0 0 0 0 VDD q4 qb4 rx_slicer
Xs5 VDD 0 input_high input_low slicers 0 0 0 0 0 VDD q5 qb5 rx_slicer
Xs6 VDD 0 input_low input_high slicers 0 0 0 0 0 VDD q6 qb6 rx_slicer
Xs7 VDD 0 input_high input_low slicers 0 0 0 0 0 VDD q7 qb7 rx_slicer
Croutes slicers 0 {7*cwire*wires}

* replica
Xreplica VDD 0 clock replica phase_buffer
Xload VDD 0 replica slicer_clock_load

.control
tran 0.5p 2.2n 0 0.5p uic
meas tran slicers_rise when v(slicers)=$&threshold rise=3
meas tran replica_rise when v(replica)=$&threshold rise=3
meas tran slicers_fall when v(slicers)=$&threshold fall=3
meas tran replica_fall when v(replica)=$&threshold fall=3
let rise_difference_ps = (replica_rise - slicers_rise) * 1e12
let fall_difference_ps = (replica_fall - slicers_fall) * 1e12
print rise_difference_ps fall_difference_ps
echo dunstrobe_run_complete
.endc
.end
