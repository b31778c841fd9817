.subckt slicer_clock_load VDD VSS clk
.param fin_area=1.08e-15 fin_perimeter=8e-8

* clock pins of seven rx_slicers
* Each device stands for the same device in seven slicers (m=7), because seven slicers clocked together load clk as one with every clock device seven times wider, at a seventh of the device evaluations.
Ntail tail clk VSS VSS nmos_lvt l=20n nfin=7 m=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: rx_slicer's Ntail
Nreset_falling falling clk VDD VDD pmos_rvt l=20n nfin=2 m=21 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins, three a slicer: Nreset_side_p, Nreset_side_n and the reset device of the latch node that falls
Nreset_held VDD clk VDD VDD pmos_rvt l=20n nfin=2 m=7 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: the reset device of the latch node that stays high, its drain at VDD

* evaluation path
Nevaluate falling VDD tail VSS nmos_slvt l=20n nfin=12 m=7 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ 12 fins: the input pair and latch, so the falling drains discharge as the tail turns on and swing against clk as a deciding slicer's do

* wire load
Cw_tail tail VSS {7*cwire*wires}
Cw_falling falling VSS {21*cwire*wires}
Cw_routes clk VSS {7*cwire*wires}
.ends slicer_clock_load
