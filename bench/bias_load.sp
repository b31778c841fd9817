.subckt bias_load VDD VSS ibias
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmn_diode ibias ibias VSS VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: the same diode as an amplifier's ibias input, so an unused output of rx_bias sees its usual load
Cw_ibias ibias VSS {cwire*wires}
.ends bias_load

.subckt byte_bias VDD VSS iref ibias_preamp ibias_gain ibias_strobe_preamp ibias_strobe_gain
Xbias VDD VSS iref bias_preamp0 bias_preamp1 bias_preamp2 bias_preamp3 bias_preamp4 bias_preamp5 bias_preamp6 bias_preamp7
+ bias_gain0 bias_gain1 bias_gain2 bias_gain3 bias_gain4 bias_gain5 bias_gain6 bias_gain7 bias_strobe_preamp bias_strobe_gain rx_bias
* a zero-volt sense on every output
vsense_preamp0 bias_preamp0 ibias_preamp 0
vsense_preamp1 bias_preamp1 load_preamp1 0
vsense_preamp2 bias_preamp2 load_preamp2 0
vsense_preamp3 bias_preamp3 load_preamp3 0
vsense_preamp4 bias_preamp4 load_preamp4 0
vsense_preamp5 bias_preamp5 load_preamp5 0
vsense_preamp6 bias_preamp6 load_preamp6 0
vsense_preamp7 bias_preamp7 load_preamp7 0
vsense_gain0 bias_gain0 ibias_gain 0
vsense_gain1 bias_gain1 load_gain1 0
vsense_gain2 bias_gain2 load_gain2 0
vsense_gain3 bias_gain3 load_gain3 0
vsense_gain4 bias_gain4 load_gain4 0
vsense_gain5 bias_gain5 load_gain5 0
vsense_gain6 bias_gain6 load_gain6 0
vsense_gain7 bias_gain7 load_gain7 0
vsense_strobe_preamp bias_strobe_preamp ibias_strobe_preamp 0
vsense_strobe_gain bias_strobe_gain ibias_strobe_gain 0
* dummy loads of the other DQs
Xload_preamp1 VDD VSS load_preamp1 bias_load
Xload_preamp2 VDD VSS load_preamp2 bias_load
Xload_preamp3 VDD VSS load_preamp3 bias_load
Xload_preamp4 VDD VSS load_preamp4 bias_load
Xload_preamp5 VDD VSS load_preamp5 bias_load
Xload_preamp6 VDD VSS load_preamp6 bias_load
Xload_preamp7 VDD VSS load_preamp7 bias_load
Xload_gain1 VDD VSS load_gain1 bias_load
Xload_gain2 VDD VSS load_gain2 bias_load
Xload_gain3 VDD VSS load_gain3 bias_load
Xload_gain4 VDD VSS load_gain4 bias_load
Xload_gain5 VDD VSS load_gain5 bias_load
Xload_gain6 VDD VSS load_gain6 bias_load
Xload_gain7 VDD VSS load_gain7 bias_load
.ends byte_bias
