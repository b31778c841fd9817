.subckt tx_pod VDD VSS din en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad
.param fin_area=1.08e-15 fin_perimeter=8e-8

* input buffer
Nmp_input data_b din VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ small load for the mux output
Nmn_input data_b din VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ small load for the mux output
Nmp_data data data_b VDD VDD pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perimeter} pdej={22*fin_perimeter} $ drives both first gates
Nmn_data data data_b VSS VSS nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ drives both first gates
Nmp_enable en_b en VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static
Nmn_enable en_b en VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmp_termination odt_b odt VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static
Nmn_termination odt_b odt VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static

* pull-up request
Nmp_up_data up_b data VDD VDD pmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ pull-up release edge
Nmp_up_enable up_b en VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static
Nmn_up_data up_b data up_stack VSS nmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ two-stack, pull-up request edge
Nmn_up_enable up_stack en VSS VSS nmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ static, sized with its stack partner
Nmp_up up up_b VDD VDD pmos_rvt l=20n nfin=52 asej={52*fin_area} adej={52*fin_area} psej={52*fin_perimeter} pdej={52*fin_perimeter} $ fans out to six code gates
Nmn_up up up_b VSS VSS nmos_rvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter} $ fans out to six code gates

* pull-down request
Nmp_down_data down data down_high VDD pmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ a PMOS stack on the falling edge, 32 fins bring the unterminated fall level with the rise
Nmp_down_enable down en down_high VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static
Nmp_down_drive down_high en_b VDD VDD pmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ static, on while driving, sized with its stack partner
Nmp_down_termination down_high odt_b VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static
Nmn_down_data down data down_stack VSS nmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ pull-down release edge
Nmn_down_enable down_stack en VSS VSS nmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ static, sized with its stack partner
Nmn_down_idle down en_b down_idle VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmn_down_termination down_idle odt_b VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmp_down down_b down VDD VDD pmos_rvt l=20n nfin=52 asej={52*fin_area} adej={52*fin_area} psej={52*fin_perimeter} pdej={52*fin_perimeter} $ fans out to six code gates
Nmn_down down_b down VSS VSS nmos_rvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter} $ fans out to six code gates

* pull-up bit 0
Nmp_gate_up0 gate_up0 up VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ leg release, 1 unit
Nmp_code_up0 gate_up0 pu0 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static, holds the leg off
Nmn_gate_up0 gate_up0 up code_up0 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ leg turn-on edge, 1 unit
Nmn_code_up0 code_up0 pu0 VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ static, sized with its stack partner
Nmp_leg_up0 leg_up0 gate_up0 VDD VDD pmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 1 unit legs of 16 fins, 60 ohm near code 32 at tt
Rleg_up0 leg_up0 pad {1330*rscale}

* pull-up bit 1
Nmp_gate_up1 gate_up1 up VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ leg release, 2 unit
Nmp_code_up1 gate_up1 pu1 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static, holds the leg off
Nmn_gate_up1 gate_up1 up code_up1 VSS nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ leg turn-on edge, 2 unit
Nmn_code_up1 code_up1 pu1 VSS VSS nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ static, sized with its stack partner
Nmp_leg_up1 leg_up1 gate_up1 VDD VDD pmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ 2 unit legs of 16 fins, 60 ohm near code 32 at tt
Rleg_up1 leg_up1 pad {665*rscale}

* pull-up bit 2
Nmp_gate_up2 gate_up2 up VDD VDD pmos_rvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ leg release, 4 unit
Nmp_code_up2 gate_up2 pu2 VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, holds the leg off
Nmn_gate_up2 gate_up2 up code_up2 VSS nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ leg turn-on edge, 4 unit
Nmn_code_up2 code_up2 pu2 VSS VSS nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ static, sized with its stack partner
Nmp_leg_up2 leg_up2 gate_up2 VDD VDD pmos_rvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ 4 unit legs of 16 fins, 60 ohm near code 32 at tt
Rleg_up2 leg_up2 pad {332.5*rscale}

* pull-up bit 3
Nmp_gate_up3 gate_up3 up VDD VDD pmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ leg release, 8 unit
Nmp_code_up3 gate_up3 pu3 VDD VDD pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ static, holds the leg off
Nmn_gate_up3 gate_up3 up code_up3 VSS nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ leg turn-on edge, 8 unit
Nmn_code_up3 code_up3 pu3 VSS VSS nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ static, sized with its stack partner
Nmp_leg_up3 leg_up3 gate_up3 VDD VDD pmos_rvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ 8 unit legs of 16 fins, 60 ohm near code 32 at tt
Rleg_up3 leg_up3 pad {166.25*rscale}

* pull-up bit 4
Nmp_gate_up4 gate_up4 up VDD VDD pmos_rvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ leg release, 16 unit
Nmp_code_up4 gate_up4 pu4 VDD VDD pmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ static, holds the leg off
Nmn_gate_up4 gate_up4 up code_up4 VSS nmos_rvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ leg turn-on edge, 16 unit
Nmn_code_up4 code_up4 pu4 VSS VSS nmos_rvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ static, sized with its stack partner
Nmp_leg_up4 leg_up4 gate_up4 VDD VDD pmos_rvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} $ 16 unit legs of 16 fins, 60 ohm near code 32 at tt
Rleg_up4 leg_up4 pad {83.125*rscale}

* pull-up bit 5
Nmp_gate_up5 gate_up5 up VDD VDD pmos_rvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ leg release, 32 unit
Nmp_code_up5 gate_up5 pu5 VDD VDD pmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ static, holds the leg off
Nmn_gate_up5 gate_up5 up code_up5 VSS nmos_rvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ leg turn-on edge, 32 unit
Nmn_code_up5 code_up5 pu5 VSS VSS nmos_rvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ static, sized with its stack partner
Nmp_leg_up5 leg_up5 gate_up5 VDD VDD pmos_rvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ 32 unit legs of 16 fins, 60 ohm near code 32 at tt
Rleg_up5 leg_up5 pad {41.5625*rscale}

* pull-down bit 0
Nmp_code_down0_invert code_down0 pd0 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmn_code_down0_invert code_down0 pd0 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmp_code_down0 stack_down0 code_down0 VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ static, sized with its stack partner
Nmp_gate_down0 gate_down0 down_b stack_down0 VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ leg turn-on edge, 1 unit, 6 fins a unit for the NMOS leg's slower turn-on
Nmn_gate_down0 gate_down0 down_b VSS VSS nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ leg release, 1 unit
Nmn_code_down0 gate_down0 code_down0 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static, holds the leg off
Nmn_leg_down0 leg_down0 gate_down0 VSS VSS nmos_rvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ 1 unit legs of 12 fins, 60 ohm near code 32 at tt
Rleg_down0 leg_down0 pad {1360*rscale}

* pull-down bit 1
Nmp_code_down1_invert code_down1 pd1 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmn_code_down1_invert code_down1 pd1 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmp_code_down1 stack_down1 code_down1 VDD VDD pmos_rvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ static, sized with its stack partner
Nmp_gate_down1 gate_down1 down_b stack_down1 VDD pmos_rvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ leg turn-on edge, 2 unit, 6 fins a unit for the NMOS leg's slower turn-on
Nmn_gate_down1 gate_down1 down_b VSS VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ leg release, 2 unit
Nmn_code_down1 gate_down1 code_down1 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static, holds the leg off
Nmn_leg_down1 leg_down1 gate_down1 VSS VSS nmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ 2 unit legs of 12 fins, 60 ohm near code 32 at tt
Rleg_down1 leg_down1 pad {680*rscale}

* pull-down bit 2
Nmp_code_down2_invert code_down2 pd2 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmn_code_down2_invert code_down2 pd2 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmp_code_down2 stack_down2 code_down2 VDD VDD pmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ static, sized with its stack partner
Nmp_gate_down2 gate_down2 down_b stack_down2 VDD pmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ leg turn-on edge, 4 unit, 6 fins a unit for the NMOS leg's slower turn-on
Nmn_gate_down2 gate_down2 down_b VSS VSS nmos_rvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ leg release, 4 unit
Nmn_code_down2 gate_down2 code_down2 VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, holds the leg off
Nmn_leg_down2 leg_down2 gate_down2 VSS VSS nmos_rvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ 4 unit legs of 12 fins, 60 ohm near code 32 at tt
Rleg_down2 leg_down2 pad {340*rscale}

* pull-down bit 3
Nmp_code_down3_invert code_down3 pd3 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmn_code_down3_invert code_down3 pd3 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmp_code_down3 stack_down3 code_down3 VDD VDD pmos_rvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ static, sized with its stack partner
Nmp_gate_down3 gate_down3 down_b stack_down3 VDD pmos_rvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ leg turn-on edge, 8 unit, 6 fins a unit for the NMOS leg's slower turn-on
Nmn_gate_down3 gate_down3 down_b VSS VSS nmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ leg release, 8 unit
Nmn_code_down3 gate_down3 code_down3 VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ static, holds the leg off
Nmn_leg_down3 leg_down3 gate_down3 VSS VSS nmos_rvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ 8 unit legs of 12 fins, 60 ohm near code 32 at tt
Rleg_down3 leg_down3 pad {170*rscale}

* pull-down bit 4
Nmp_code_down4_invert code_down4 pd4 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmn_code_down4_invert code_down4 pd4 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmp_code_down4 stack_down4 code_down4 VDD VDD pmos_rvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ static, sized with its stack partner
Nmp_gate_down4 gate_down4 down_b stack_down4 VDD pmos_rvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ leg turn-on edge, 16 unit, 6 fins a unit for the NMOS leg's slower turn-on
Nmn_gate_down4 gate_down4 down_b VSS VSS nmos_rvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ leg release, 16 unit
Nmn_code_down4 gate_down4 code_down4 VSS VSS nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ static, holds the leg off
Nmn_leg_down4 leg_down4 gate_down4 VSS VSS nmos_rvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} $ 16 unit legs of 12 fins, 60 ohm near code 32 at tt
Rleg_down4 leg_down4 pad {85*rscale}

* pull-down bit 5
Nmp_code_down5_invert code_down5 pd5 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmn_code_down5_invert code_down5 pd5 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static
Nmp_code_down5 stack_down5 code_down5 VDD VDD pmos_rvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} $ static, sized with its stack partner
Nmp_gate_down5 gate_down5 down_b stack_down5 VDD pmos_rvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} $ leg turn-on edge, 32 unit, 6 fins a unit for the NMOS leg's slower turn-on
Nmn_gate_down5 gate_down5 down_b VSS VSS nmos_rvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ leg release, 32 unit
Nmn_code_down5 gate_down5 code_down5 VSS VSS nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ static, holds the leg off
Nmn_leg_down5 leg_down5 gate_down5 VSS VSS nmos_rvt l=20n nfin=384 asej={384*fin_area} adej={384*fin_area} psej={384*fin_perimeter} pdej={384*fin_perimeter} $ 32 unit legs of 12 fins, 60 ohm near code 32 at tt
Rleg_down5 leg_down5 pad {42.5*rscale}

* wire load
Cw_data_b data_b VSS {cwire*wires}
Cw_data data VSS {cwire*wires}
Cw_en_b en_b VSS {cwire*wires}
Cw_odt_b odt_b VSS {cwire*wires}
Cw_up_b up_b VSS {cwire*wires}
Cw_up_stack up_stack VSS {cwire*wires}
Cw_up up VSS {cwire*wires}
Cw_down down VSS {cwire*wires}
Cw_down_high down_high VSS {cwire*wires}
Cw_down_stack down_stack VSS {cwire*wires}
Cw_down_idle down_idle VSS {cwire*wires}
Cw_down_b down_b VSS {cwire*wires}
Cw_gate_up0 gate_up0 VSS {cwire*wires}
Cw_code_up0 code_up0 VSS {cwire*wires}
Cw_leg_up0 leg_up0 VSS {cwire*wires}
Cw_gate_up1 gate_up1 VSS {cwire*wires}
Cw_code_up1 code_up1 VSS {cwire*wires}
Cw_leg_up1 leg_up1 VSS {cwire*wires}
Cw_gate_up2 gate_up2 VSS {cwire*wires}
Cw_code_up2 code_up2 VSS {cwire*wires}
Cw_leg_up2 leg_up2 VSS {cwire*wires}
Cw_gate_up3 gate_up3 VSS {cwire*wires}
Cw_code_up3 code_up3 VSS {cwire*wires}
Cw_leg_up3 leg_up3 VSS {cwire*wires}
Cw_gate_up4 gate_up4 VSS {cwire*wires}
Cw_code_up4 code_up4 VSS {cwire*wires}
Cw_leg_up4 leg_up4 VSS {cwire*wires}
Cw_gate_up5 gate_up5 VSS {cwire*wires}
Cw_code_up5 code_up5 VSS {cwire*wires}
Cw_leg_up5 leg_up5 VSS {cwire*wires}
Cw_code_down0 code_down0 VSS {cwire*wires}
Cw_stack_down0 stack_down0 VSS {cwire*wires}
Cw_gate_down0 gate_down0 VSS {cwire*wires}
Cw_leg_down0 leg_down0 VSS {cwire*wires}
Cw_code_down1 code_down1 VSS {cwire*wires}
Cw_stack_down1 stack_down1 VSS {cwire*wires}
Cw_gate_down1 gate_down1 VSS {cwire*wires}
Cw_leg_down1 leg_down1 VSS {cwire*wires}
Cw_code_down2 code_down2 VSS {cwire*wires}
Cw_stack_down2 stack_down2 VSS {cwire*wires}
Cw_gate_down2 gate_down2 VSS {cwire*wires}
Cw_leg_down2 leg_down2 VSS {cwire*wires}
Cw_code_down3 code_down3 VSS {cwire*wires}
Cw_stack_down3 stack_down3 VSS {cwire*wires}
Cw_gate_down3 gate_down3 VSS {cwire*wires}
Cw_leg_down3 leg_down3 VSS {cwire*wires}
Cw_code_down4 code_down4 VSS {cwire*wires}
Cw_stack_down4 stack_down4 VSS {cwire*wires}
Cw_gate_down4 gate_down4 VSS {cwire*wires}
Cw_leg_down4 leg_down4 VSS {cwire*wires}
Cw_code_down5 code_down5 VSS {cwire*wires}
Cw_stack_down5 stack_down5 VSS {cwire*wires}
Cw_gate_down5 gate_down5 VSS {cwire*wires}
Cw_leg_down5 leg_down5 VSS {cwire*wires}
Cw_pad pad VSS {cwire*wires}
.ends tx_pod
