.subckt rx_bias VDD VSS iref ibias_preamp0 ibias_preamp1 ibias_preamp2 ibias_preamp3 ibias_preamp4 ibias_preamp5 ibias_preamp6 ibias_preamp7
+ ibias_gain0 ibias_gain1 ibias_gain2 ibias_gain3 ibias_gain4 ibias_gain5 ibias_gain6 ibias_gain7 ibias_strobe_preamp ibias_strobe_gain
.param fin_area=1.08e-15 fin_perimeter=8e-8

* reference diode
* The kit offers only 20 nm channels, so each mirror device is a stack of two, which keeps every output within 3 % of the reference over the amplifiers' diode voltages.
Nmp_diode iref iref diode_middle VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: near weak inversion at 20 uA, so the stack stays saturated above a 0.33 V amplifier diode
Nmp_diode_top diode_middle iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stacked diode

* outputs
Nmp_preamp0 ibias_preamp0 iref middle_preamp0 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_preamp0_top middle_preamp0 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_preamp1 ibias_preamp1 iref middle_preamp1 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_preamp1_top middle_preamp1 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_preamp2 ibias_preamp2 iref middle_preamp2 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_preamp2_top middle_preamp2 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_preamp3 ibias_preamp3 iref middle_preamp3 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_preamp3_top middle_preamp3 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_preamp4 ibias_preamp4 iref middle_preamp4 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_preamp4_top middle_preamp4 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_preamp5 ibias_preamp5 iref middle_preamp5 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_preamp5_top middle_preamp5 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_preamp6 ibias_preamp6 iref middle_preamp6 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_preamp6_top middle_preamp6 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_preamp7 ibias_preamp7 iref middle_preamp7 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_preamp7_top middle_preamp7 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_gain0 ibias_gain0 iref middle_gain0 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_gain0_top middle_gain0 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_gain1 ibias_gain1 iref middle_gain1 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_gain1_top middle_gain1 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_gain2 ibias_gain2 iref middle_gain2 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_gain2_top middle_gain2 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_gain3 ibias_gain3 iref middle_gain3 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_gain3_top middle_gain3 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_gain4 ibias_gain4 iref middle_gain4 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_gain4_top middle_gain4 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_gain5 ibias_gain5 iref middle_gain5 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_gain5_top middle_gain5 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_gain6 ibias_gain6 iref middle_gain6 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_gain6_top middle_gain6 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_gain7 ibias_gain7 iref middle_gain7 VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_gain7_top middle_gain7 iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_strobe_preamp ibias_strobe_preamp iref middle_strobe_preamp VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_strobe_preamp_top middle_strobe_preamp iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack
Nmp_strobe_gain ibias_strobe_gain iref middle_strobe_gain VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 with the diode
Nmp_strobe_gain_top middle_strobe_gain iref VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: upper half of the stack

Cw_iref iref VSS {cwire*wires}
Cw_diode_middle diode_middle VSS {cwire*wires}
Cw_middle_preamp0 middle_preamp0 VSS {cwire*wires}
Cw_ibias_preamp0 ibias_preamp0 VSS {cwire*wires}
Cw_middle_preamp1 middle_preamp1 VSS {cwire*wires}
Cw_ibias_preamp1 ibias_preamp1 VSS {cwire*wires}
Cw_middle_preamp2 middle_preamp2 VSS {cwire*wires}
Cw_ibias_preamp2 ibias_preamp2 VSS {cwire*wires}
Cw_middle_preamp3 middle_preamp3 VSS {cwire*wires}
Cw_ibias_preamp3 ibias_preamp3 VSS {cwire*wires}
Cw_middle_preamp4 middle_preamp4 VSS {cwire*wires}
Cw_ibias_preamp4 ibias_preamp4 VSS {cwire*wires}
Cw_middle_preamp5 middle_preamp5 VSS {cwire*wires}
Cw_ibias_preamp5 ibias_preamp5 VSS {cwire*wires}
Cw_middle_preamp6 middle_preamp6 VSS {cwire*wires}
Cw_ibias_preamp6 ibias_preamp6 VSS {cwire*wires}
Cw_middle_preamp7 middle_preamp7 VSS {cwire*wires}
Cw_ibias_preamp7 ibias_preamp7 VSS {cwire*wires}
Cw_middle_gain0 middle_gain0 VSS {cwire*wires}
Cw_ibias_gain0 ibias_gain0 VSS {cwire*wires}
Cw_middle_gain1 middle_gain1 VSS {cwire*wires}
Cw_ibias_gain1 ibias_gain1 VSS {cwire*wires}
Cw_middle_gain2 middle_gain2 VSS {cwire*wires}
Cw_ibias_gain2 ibias_gain2 VSS {cwire*wires}
Cw_middle_gain3 middle_gain3 VSS {cwire*wires}
Cw_ibias_gain3 ibias_gain3 VSS {cwire*wires}
Cw_middle_gain4 middle_gain4 VSS {cwire*wires}
Cw_ibias_gain4 ibias_gain4 VSS {cwire*wires}
Cw_middle_gain5 middle_gain5 VSS {cwire*wires}
Cw_ibias_gain5 ibias_gain5 VSS {cwire*wires}
Cw_middle_gain6 middle_gain6 VSS {cwire*wires}
Cw_ibias_gain6 ibias_gain6 VSS {cwire*wires}
Cw_middle_gain7 middle_gain7 VSS {cwire*wires}
Cw_ibias_gain7 ibias_gain7 VSS {cwire*wires}
Cw_middle_strobe_preamp middle_strobe_preamp VSS {cwire*wires}
Cw_ibias_strobe_preamp ibias_strobe_preamp VSS {cwire*wires}
Cw_middle_strobe_gain middle_strobe_gain VSS {cwire*wires}
Cw_ibias_strobe_gain ibias_strobe_gain VSS {cwire*wires}
.ends rx_bias
