.subckt rx_preamp VDD VSS inp inn ibias short outp outn
.param fin_area=1.08e-15 fin_perimeter=8e-8

* bias mirror
Nmn_bias ibias ibias VSS VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 20 uA reference diode at low density for the bleed sinks
Nmn_mirror mirror ibias VSS VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 1:1 copy into the PMOS diode
Nmn_enable reference short_bar mirror VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: a few mV in series with the mirror while short is low
Nmp_reference reference reference VDD VDD pmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ 32 fins: near weak inversion so the tail keeps its current with 50 mV across it
Nmp_tail tail reference VDD VDD pmos_slvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ 160 fins: 100 uA tail, 5x the diode

* tail off while short is high
* The tail is pulled to VSS as well as switched off, so the pair's sources have a defined level whatever the pad does.
Nshort_invert_n short_bar short VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static control
Nshort_invert_p short_bar short VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static control
Nmp_park reference short_bar VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: holds the tail's gate at VDD against nothing but leakage
Nmn_drain tail short VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: carries only the off tail's leakage

* input pair
Nmp_left outn inp tail VDD pmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ 96 fins: about 20 mV less source-gate voltage than 64 fins near weak inversion, which the tail needs at 0.45 V input common mode at ss, while more would push the pair towards triode at 0.1 V
Nmp_right outp inn tail VDD pmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ 96 fins: matches the left side

* load
* Each side sinks 20 uA of its 50 uA in an NMOS bleed, so the resistor can be larger for the same low output common mode and the gain rises.
Nmn_bleed_left outn ibias VSS VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: 20 uA, 1:1 with the reference diode
Nmn_bleed_right outp ibias VSS VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: matches the left side
Rload_left outn VSS {3.3k*rscale}
Rload_right outp VSS {3.3k*rscale}

Cw_reference reference VSS {cwire*wires}
Cw_mirror mirror VSS {cwire*wires}
Cw_short_bar short_bar VSS {cwire*wires}
Cw_tail tail VSS {cwire*wires}
Cw_outp outp VSS {cwire*wires}
Cw_outn outn VSS {cwire*wires}
.ends rx_preamp
