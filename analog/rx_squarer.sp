.subckt rx_squarer VDD VSS inp inn out
.param fin_area=1.08e-15 fin_perimeter=8e-8

* self-biased amplifier
Nmp_tail top bias VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: edges near 20 ps at the amplified node
Nmp_left bias inn top VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: same as the right side so the bias tracks it
Nmp_right amplified inp top VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: pulls the amplified node up
Nmn_left bias inn bottom VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: same as the right side so the bias tracks it
Nmn_right amplified inp bottom VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: pulls the amplified node down
Nmn_tail bottom bias VSS VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: matches the PMOS tail

* output inverter
Nmp_out out amplified VDD VDD pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: drives the delay line's input NAND
Nmn_out out amplified VSS VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: stronger than the PMOS so the trip sits where the amplified node's edges are symmetric

Cw_top top VSS {cwire*wires}
Cw_bias bias VSS {cwire*wires}
Cw_amplified amplified VSS {cwire*wires}
Cw_bottom bottom VSS {cwire*wires}
Cw_out out VSS {cwire*wires}
.ends rx_squarer
