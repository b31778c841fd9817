.subckt tx_replica VDD VSS up up0 up1 up2 up3 up4 up5 down_bar down0_bar down1_bar down2_bar down3_bar down4_bar down5_bar pad
.param fin_area=1.08e-15 fin_perimeter=8e-8

* Each replica keeps both banks, because the off bank's legs leak into the pad as the
* driver's do, and bench cal's ties sit within 0.03 mV.

* pull-up source
Nmn_source_up source_up up VSS VSS nmos_rvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ as tx_pod's enable NMOS of the largest leg, shared by the six code gates
Nmp_source_up source_up up VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, holds the source high while the bank is off

* pull-up bit 0
Nmp_code_up0 gate_up0 up0 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ leg turn-off, as tx_pod's code PMOS
Nmn_code_up0 gate_up0 up0 source_up VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ leg turn-on, as tx_pod's code NMOS, so the code line sees tx_pod's load
Nmp_hold_up0 gate_up0 up VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static, holds the leg off while the bank is off
Nmp_leg_up0 leg_up0 gate_up0 VDD VDD pmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ tx_pod's leg, 1 unit of 16 fins
Rleg_up0 leg_up0 pad {1330*rscale}

* pull-up bit 1
Nmp_code_up1 gate_up1 up1 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ leg turn-off, as tx_pod's code PMOS
Nmn_code_up1 gate_up1 up1 source_up VSS nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ leg turn-on, as tx_pod's code NMOS, so the code line sees tx_pod's load
Nmp_hold_up1 gate_up1 up VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static, holds the leg off while the bank is off
Nmp_leg_up1 leg_up1 gate_up1 VDD VDD pmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ tx_pod's leg, 2 units of 16 fins
Rleg_up1 leg_up1 pad {665*rscale}

* pull-up bit 2
Nmp_code_up2 gate_up2 up2 VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ leg turn-off, as tx_pod's code PMOS
Nmn_code_up2 gate_up2 up2 source_up VSS nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ leg turn-on, as tx_pod's code NMOS, so the code line sees tx_pod's load
Nmp_hold_up2 gate_up2 up VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, holds the leg off while the bank is off
Nmp_leg_up2 leg_up2 gate_up2 VDD VDD pmos_rvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ tx_pod's leg, 4 units of 16 fins
Rleg_up2 leg_up2 pad {332.5*rscale}

* pull-up bit 3
Nmp_code_up3 gate_up3 up3 VDD VDD pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ leg turn-off, as tx_pod's code PMOS
Nmn_code_up3 gate_up3 up3 source_up VSS nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ leg turn-on, as tx_pod's code NMOS, so the code line sees tx_pod's load
Nmp_hold_up3 gate_up3 up VDD VDD pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ static, holds the leg off while the bank is off
Nmp_leg_up3 leg_up3 gate_up3 VDD VDD pmos_rvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ tx_pod's leg, 8 units of 16 fins
Rleg_up3 leg_up3 pad {166.25*rscale}

* pull-up bit 4
Nmp_code_up4 gate_up4 up4 VDD VDD pmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ leg turn-off, as tx_pod's code PMOS
Nmn_code_up4 gate_up4 up4 source_up VSS nmos_rvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ leg turn-on, as tx_pod's code NMOS, so the code line sees tx_pod's load
Nmp_hold_up4 gate_up4 up VDD VDD pmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ static, holds the leg off while the bank is off
Nmp_leg_up4 leg_up4 gate_up4 VDD VDD pmos_rvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} $ tx_pod's leg, 16 units of 16 fins
Rleg_up4 leg_up4 pad {83.125*rscale}

* pull-up bit 5
Nmp_code_up5 gate_up5 up5 VDD VDD pmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ leg turn-off, as tx_pod's code PMOS
Nmn_code_up5 gate_up5 up5 source_up VSS nmos_rvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ leg turn-on, as tx_pod's code NMOS, so the code line sees tx_pod's load
Nmp_hold_up5 gate_up5 up VDD VDD pmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ static, holds the leg off while the bank is off
Nmp_leg_up5 leg_up5 gate_up5 VDD VDD pmos_rvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ tx_pod's leg, 32 units of 16 fins
Rleg_up5 leg_up5 pad {41.5625*rscale}

* The pull-down bank takes its enable and code low active, since each leg's gate is
* one inverting stage from them.

* pull-down source
Nmp_source_down source_down down_bar VDD VDD pmos_rvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} $ as tx_pod's enable PMOS of the largest leg, shared by the six code gates
Nmn_source_down source_down down_bar VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static, holds the source low while the bank is off

* pull-down bit 0
Nmp_code_down0 gate_down0 down0_bar source_down VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ leg turn-on, as tx_pod's code PMOS, so the code inverter sees tx_pod's load
Nmn_code_down0 gate_down0 down0_bar VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ leg turn-off, as tx_pod's code NMOS
Nmn_hold_down0 gate_down0 down_bar VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static, holds the leg off while the bank is off
Nmn_leg_down0 leg_down0 gate_down0 VSS VSS nmos_rvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ tx_pod's leg, 1 unit of 12 fins
Rleg_down0 leg_down0 pad {1360*rscale}

* pull-down bit 1
Nmp_code_down1 gate_down1 down1_bar source_down VDD pmos_rvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ leg turn-on, as tx_pod's code PMOS, so the code inverter sees tx_pod's load
Nmn_code_down1 gate_down1 down1_bar VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ leg turn-off, as tx_pod's code NMOS
Nmn_hold_down1 gate_down1 down_bar VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static, holds the leg off while the bank is off
Nmn_leg_down1 leg_down1 gate_down1 VSS VSS nmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ tx_pod's leg, 2 units of 12 fins
Rleg_down1 leg_down1 pad {680*rscale}

* pull-down bit 2
Nmp_code_down2 gate_down2 down2_bar source_down VDD pmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ leg turn-on, as tx_pod's code PMOS, so the code inverter sees tx_pod's load
Nmn_code_down2 gate_down2 down2_bar VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ leg turn-off, as tx_pod's code NMOS
Nmn_hold_down2 gate_down2 down_bar VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, holds the leg off while the bank is off
Nmn_leg_down2 leg_down2 gate_down2 VSS VSS nmos_rvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ tx_pod's leg, 4 units of 12 fins
Rleg_down2 leg_down2 pad {340*rscale}

* pull-down bit 3
Nmp_code_down3 gate_down3 down3_bar source_down VDD pmos_rvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ leg turn-on, as tx_pod's code PMOS, so the code inverter sees tx_pod's load
Nmn_code_down3 gate_down3 down3_bar VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ leg turn-off, as tx_pod's code NMOS
Nmn_hold_down3 gate_down3 down_bar VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ static, holds the leg off while the bank is off
Nmn_leg_down3 leg_down3 gate_down3 VSS VSS nmos_rvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ tx_pod's leg, 8 units of 12 fins
Rleg_down3 leg_down3 pad {170*rscale}

* pull-down bit 4
Nmp_code_down4 gate_down4 down4_bar source_down VDD pmos_rvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ leg turn-on, as tx_pod's code PMOS, so the code inverter sees tx_pod's load
Nmn_code_down4 gate_down4 down4_bar VSS VSS nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ leg turn-off, as tx_pod's code NMOS
Nmn_hold_down4 gate_down4 down_bar VSS VSS nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ static, holds the leg off while the bank is off
Nmn_leg_down4 leg_down4 gate_down4 VSS VSS nmos_rvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} $ tx_pod's leg, 16 units of 12 fins
Rleg_down4 leg_down4 pad {85*rscale}

* pull-down bit 5
Nmp_code_down5 gate_down5 down5_bar source_down VDD pmos_rvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} $ leg turn-on, as tx_pod's code PMOS, so the code inverter sees tx_pod's load
Nmn_code_down5 gate_down5 down5_bar VSS VSS nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ leg turn-off, as tx_pod's code NMOS
Nmn_hold_down5 gate_down5 down_bar VSS VSS nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ static, holds the leg off while the bank is off
Nmn_leg_down5 leg_down5 gate_down5 VSS VSS nmos_rvt l=20n nfin=384 asej={384*fin_area} adej={384*fin_area} psej={384*fin_perimeter} pdej={384*fin_perimeter} $ tx_pod's leg, 32 units of 12 fins
Rleg_down5 leg_down5 pad {42.5*rscale}

* wire load
Cw_source_up source_up VSS {cwire*wires}
Cw_gate_up0 gate_up0 VSS {cwire*wires}
Cw_leg_up0 leg_up0 VSS {cwire*wires}
Cw_gate_up1 gate_up1 VSS {cwire*wires}
Cw_leg_up1 leg_up1 VSS {cwire*wires}
Cw_gate_up2 gate_up2 VSS {cwire*wires}
Cw_leg_up2 leg_up2 VSS {cwire*wires}
Cw_gate_up3 gate_up3 VSS {cwire*wires}
Cw_leg_up3 leg_up3 VSS {cwire*wires}
Cw_gate_up4 gate_up4 VSS {cwire*wires}
Cw_leg_up4 leg_up4 VSS {cwire*wires}
Cw_gate_up5 gate_up5 VSS {cwire*wires}
Cw_leg_up5 leg_up5 VSS {cwire*wires}
Cw_source_down source_down VSS {cwire*wires}
Cw_gate_down0 gate_down0 VSS {cwire*wires}
Cw_leg_down0 leg_down0 VSS {cwire*wires}
Cw_gate_down1 gate_down1 VSS {cwire*wires}
Cw_leg_down1 leg_down1 VSS {cwire*wires}
Cw_gate_down2 gate_down2 VSS {cwire*wires}
Cw_leg_down2 leg_down2 VSS {cwire*wires}
Cw_gate_down3 gate_down3 VSS {cwire*wires}
Cw_leg_down3 leg_down3 VSS {cwire*wires}
Cw_gate_down4 gate_down4 VSS {cwire*wires}
Cw_leg_down4 leg_down4 VSS {cwire*wires}
Cw_gate_down5 gate_down5 VSS {cwire*wires}
Cw_leg_down5 leg_down5 VSS {cwire*wires}
Cw_pad pad VSS {cwire*wires}
.ends tx_replica
