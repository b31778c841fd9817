.subckt rx_gain VDD VSS inp inn ibias outp outn
.param fin_area=1.08e-15 fin_perimeter=8e-8

* bias mirror
Nmn_bias ibias ibias VSS VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 20 uA reference diode at the same density as rx_preamp's, so both load rx_bias alike
Nmn_tail tail ibias VSS VSS nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ 36 fins: 90 uA tail, 4.5x the diode, for the gm that four slicer loads need at 4 GHz
Nmn_mirror reference ibias VSS VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 copy into the PMOS diode
Nmp_reference reference reference VDD VDD pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: PMOS diode for the follower sources
Nmp_source_left shiftp reference VDD VDD pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: 30 uA follower current
Nmp_source_right shiftn reference VDD VDD pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: 30 uA follower current

* level shift
* PMOS followers lift the preamplifier's 0.1 to 0.2 V output by about 0.3 V, because an NMOS pair with a tail has no headroom there.
Nmp_follower_left VSS inp shiftp VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: drives the pair's gates with little loss at 6 GHz
Nmp_follower_right VSS inn shiftn VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: matches the left side

* input pair
Nmn_left outn shiftp tail VSS nmos_slvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ 18 fins: the 12-fin pair's current density at 45 uA a side
Nmn_right outp shiftn tail VSS nmos_slvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ 18 fins: matches the left side

* load
Nmp_diode_left outn outn VDD VDD pmos_lvt l=20n nfin=21 asej={21*fin_area} adej={21*fin_area} psej={21*fin_perimeter} pdej={21*fin_perimeter} $ 21 fins: the 14-fin diode's density at 45 uA, output common mode near 0.43 V for the slicers
Nmp_diode_right outp outp VDD VDD pmos_lvt l=20n nfin=21 asej={21*fin_area} adej={21*fin_area} psej={21*fin_perimeter} pdej={21*fin_perimeter} $ 21 fins: matches the left side
Nmp_cross_left outn outp VDD VDD pmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_perimeter} pdej={15*fin_perimeter} $ 15 fins: cancels part of the diode conductance, short of latching
Nmp_cross_right outp outn VDD VDD pmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_perimeter} pdej={15*fin_perimeter} $ 15 fins: matches the left side

Cw_tail tail VSS {cwire*wires}
Cw_reference reference VSS {cwire*wires}
Cw_shiftp shiftp VSS {cwire*wires}
Cw_shiftn shiftn VSS {cwire*wires}
Cw_outp outp VSS {cwire*wires}
Cw_outn outn VSS {cwire*wires}
.ends rx_gain
