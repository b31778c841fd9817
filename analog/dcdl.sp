.subckt dcdl VDD VSS in alt sel c0 c1 c2 c3 c4 f0 f1 f2 f3 out
.param fin_area=1.08e-15 fin_perimeter=8e-8

* delay nand
.subckt delay_nand VDD VSS a b y fins_n=4 fins_p=5
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a y a VDD VDD pmos_lvt l=20n nfin={fins_p} asej={fins_p*fin_area} adej={fins_p*fin_area} psej={fins_p*fin_perimeter} pdej={fins_p*fin_perimeter} $ rise matched to the stacked fall
Nmp_b y b VDD VDD pmos_lvt l=20n nfin={fins_p} asej={fins_p*fin_area} adej={fins_p*fin_area} psej={fins_p*fin_perimeter} pdej={fins_p*fin_perimeter} $ as the signal side
Nmn_a y a stack VSS nmos_lvt l=20n nfin={fins_n} asej={fins_n*fin_area} adej={fins_n*fin_area} psej={fins_n*fin_perimeter} pdej={fins_n*fin_perimeter} $ signal input next to the output
Nmn_b stack b VSS VSS nmos_lvt l=20n nfin={fins_n} asej={fins_n*fin_area} adej={fins_n*fin_area} psej={fins_n*fin_perimeter} pdej={fins_n*fin_perimeter} $ static input at the rail
Cw_stack stack VSS {cwire*wires}
.ends delay_nand
.subckt select_gate VDD VSS a a_enable b b_enable y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a y a upper VDD pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ two in series, rise matched to the stacked fall
Nmp_a_enable y a_enable upper VDD pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ as the signal side
Nmp_b upper b VDD VDD pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ as the signal side
Nmp_b_enable upper b_enable VDD VDD pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ as the signal side
Nmn_a y a lower_a VSS nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ fall matched to the stacked rise
Nmn_a_enable lower_a a_enable VSS VSS nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ static input at the rail
Nmn_b y b lower_b VSS nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ fall matched to the stacked rise
Nmn_b_enable lower_b b_enable VSS VSS nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ static input at the rail
Cw_upper upper VSS {cwire*wires}
Cw_lower_a lower_a VSS {cwire*wires}
Cw_lower_b lower_b VSS {cwire*wires}
.ends select_gate
.subckt buffer_nand VDD VSS a b y fins_n=1 fins_p=1 fins_rail=1
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a y a VDD VDD pmos_rvt l=20n nfin={fins_p} asej={fins_p*fin_area} adej={fins_p*fin_area} psej={fins_p*fin_perimeter} pdej={fins_p*fin_perimeter} $ set by the instance
Nmp_b y b VDD VDD pmos_rvt l=20n nfin={fins_p} asej={fins_p*fin_area} adej={fins_p*fin_area} psej={fins_p*fin_perimeter} pdej={fins_p*fin_perimeter} $ set by the instance
Nmn_a y a stack VSS nmos_rvt l=20n nfin={fins_n} asej={fins_n*fin_area} adej={fins_n*fin_area} psej={fins_n*fin_perimeter} pdej={fins_n*fin_perimeter} $ set by the instance
Nmn_b stack b VSS VSS nmos_rvt l=20n nfin={fins_rail} asej={fins_rail*fin_area} adej={fins_rail*fin_area} psej={fins_rail*fin_perimeter} pdej={fins_rail*fin_perimeter} $ set by the instance
Cw_stack stack VSS {cwire*wires}
.ends buffer_nand

* logic gates
.subckt inverter VDD VSS a y fins_n=1 fins_p=1
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp y a VDD VDD pmos_rvt l=20n nfin={fins_p} asej={fins_p*fin_area} adej={fins_p*fin_area} psej={fins_p*fin_perimeter} pdej={fins_p*fin_perimeter} $ set by the instance
Nmn y a VSS VSS nmos_rvt l=20n nfin={fins_n} asej={fins_n*fin_area} adej={fins_n*fin_area} psej={fins_n*fin_perimeter} pdej={fins_n*fin_perimeter} $ set by the instance
.ends inverter
.subckt delay_inverter VDD VSS a y fins_n=1 fins_p=1
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp y a VDD VDD pmos_lvt l=20n nfin={fins_p} asej={fins_p*fin_area} adej={fins_p*fin_area} psej={fins_p*fin_perimeter} pdej={fins_p*fin_perimeter} $ set by the instance
Nmn y a VSS VSS nmos_lvt l=20n nfin={fins_n} asej={fins_n*fin_area} adej={fins_n*fin_area} psej={fins_n*fin_perimeter} pdej={fins_n*fin_perimeter} $ set by the instance
.ends delay_inverter
.subckt nand VDD VSS a b y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a y a VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmp_b y b VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_a y a stack VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_b stack b VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Cw_stack stack VSS {cwire*wires}
.ends nand
.subckt nor VDD VSS a b y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a stack a VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmp_b y b stack VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_a y a VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_b y b VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Cw_stack stack VSS {cwire*wires}
.ends nor
.subckt nand3 VDD VSS a b c y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a y a VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmp_b y b VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmp_c y c VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_a y a upper VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_b upper b lower VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_c lower c VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Cw_upper upper VSS {cwire*wires}
Cw_lower lower VSS {cwire*wires}
.ends nand3
.subckt nor3 VDD VSS a b c y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a upper a VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmp_b lower b upper VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmp_c y c lower VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_a y a VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_b y b VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_c y c VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Cw_upper upper VSS {cwire*wires}
Cw_lower lower VSS {cwire*wires}
.ends nor3
.subckt and_or_invert VDD VSS a1 a2 b y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a1 upper a1 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmp_a2 upper a2 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmp_b y b upper VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_a1 y a1 lower VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_a2 lower a2 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_b y b VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Cw_upper upper VSS {cwire*wires}
Cw_lower lower VSS {cwire*wires}
.ends and_or_invert
.subckt or_and_invert VDD VSS a1 a2 b y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a1 upper a1 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmp_a2 y a2 upper VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmp_b y b VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_a1 lower a1 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_a2 lower a2 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Nmn_b y b lower VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static decode
Cw_upper upper VSS {cwire*wires}
Cw_lower lower VSS {cwire*wires}
.ends or_and_invert

* slow-fall control gates
* The footer slows every falling control, so that an element passes through the state with both
* controls high whenever the code changes.
.subckt slow_inverter VDD VSS a y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp y a VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fast rise
Nmn y a foot VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Rfoot foot VSS {60e3*rscale}
Cslow y VSS {0.5e-15*cscale}
Cw_foot foot VSS {cwire*wires}
.ends slow_inverter
.subckt slow_nand VDD VSS a b y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a y a VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fast rise
Nmp_b y b VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fast rise
Nmn_a y a stack VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Nmn_b stack b foot VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Rfoot foot VSS {60e3*rscale}
Cslow y VSS {0.5e-15*cscale}
Cw_stack stack VSS {cwire*wires}
Cw_foot foot VSS {cwire*wires}
.ends slow_nand
.subckt slow_nor VDD VSS a b y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a stack a VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fast rise through two in series
Nmp_b y b stack VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fast rise through two in series
Nmn_a y a foot VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Nmn_b y b foot VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Rfoot foot VSS {60e3*rscale}
Cslow y VSS {0.5e-15*cscale}
Cw_stack stack VSS {cwire*wires}
Cw_foot foot VSS {cwire*wires}
.ends slow_nor
.subckt slow_and_or_invert VDD VSS a1 a2 b y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a1 upper a1 VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fast rise through two in series
Nmp_a2 upper a2 VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fast rise through two in series
Nmp_b y b upper VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fast rise through two in series
Nmn_a1 y a1 lower VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Nmn_a2 lower a2 foot VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Nmn_b y b foot VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Rfoot foot VSS {60e3*rscale}
Cslow y VSS {0.5e-15*cscale}
Cw_upper upper VSS {cwire*wires}
Cw_lower lower VSS {cwire*wires}
Cw_foot foot VSS {cwire*wires}
.ends slow_and_or_invert
.subckt slow_or_and_invert VDD VSS a1 a2 b y
.param fin_area=1.08e-15 fin_perimeter=8e-8
Nmp_a1 upper a1 VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fast rise through two in series
Nmp_a2 y a2 upper VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fast rise through two in series
Nmp_b y b VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fast rise
Nmn_a1 lower a1 foot VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Nmn_a2 lower a2 foot VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Nmn_b y b lower VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fall set by the footer
Rfoot foot VSS {60e3*rscale}
Cslow y VSS {0.5e-15*cscale}
Cw_upper upper VSS {cwire*wires}
Cw_lower lower VSS {cwire*wires}
Cw_foot foot VSS {cwire*wires}
.ends slow_or_and_invert

* loopback select
Xsel_bar VDD VSS sel sel_bar inverter fins_n=1 fins_p=1
Xpick VDD VSS in sel_bar alt sel forward0 select_gate

* code predecode
Xc0_bar VDD VSS c0 c0_bar inverter fins_n=1 fins_p=1
Xc0_true VDD VSS c0_bar c0_true inverter fins_n=1 fins_p=2
Xc1_bar VDD VSS c1 c1_bar inverter fins_n=1 fins_p=1
Xc1_true VDD VSS c1_bar c1_true inverter fins_n=1 fins_p=2
Xc2_bar VDD VSS c2 c2_bar inverter fins_n=1 fins_p=1
Xc2_true VDD VSS c2_bar c2_true inverter fins_n=1 fins_p=2
Xc3_bar VDD VSS c3 c3_bar inverter fins_n=1 fins_p=1
Xc3_true VDD VSS c3_bar c3_true inverter fins_n=1 fins_p=2
Xc4_bar VDD VSS c4 c4_bar inverter fins_n=1 fins_p=1
Xc4_true VDD VSS c4_bar c4_true inverter fins_n=1 fins_p=2
Xlow_upto0 VDD VSS c2_true c1_true c0_true low_upto0 nor3
Xlow_upto1 VDD VSS c2_true c1_true low_upto1 nor
Xlow_upto2 VDD VSS c1_true c0_true c2_true low_upto2 and_or_invert
Xlow_upto4 VDD VSS c1_true c0_true c2_true low_upto4 or_and_invert
Xlow_upto5 VDD VSS c2_true c1_true low_upto5 nand
Xlow_upto6 VDD VSS c2_true c1_true c0_true low_upto6 nand3
Xlow_over0 VDD VSS low_upto0 low_over0 inverter fins_n=1 fins_p=2
Xlow_over1 VDD VSS low_upto1 low_over1 inverter fins_n=1 fins_p=2
Xlow_over2 VDD VSS low_upto2 low_over2 inverter fins_n=1 fins_p=2
Xlow_over4 VDD VSS low_upto4 low_over4 inverter fins_n=1 fins_p=2
Xlow_over5 VDD VSS low_upto5 low_over5 inverter fins_n=1 fins_p=2
Xlow_over6 VDD VSS low_upto6 low_over6 inverter fins_n=1 fins_p=2
Xhigh_upto0 VDD VSS c4_true c3_true high_upto0 nor
Xhigh_upto2 VDD VSS c4_true c3_true high_upto2 nand
Xhigh_over0 VDD VSS high_upto0 high_over0 inverter fins_n=1 fins_p=2
Xhigh_over2 VDD VSS high_upto2 high_over2 inverter fins_n=1 fins_p=2

* element controls
Xpass0 VDD VSS high_upto0 low_upto0 pass0 slow_nand
Xturn0 VDD VSS high_over0 low_over0 turn0 slow_nor
Xpass1 VDD VSS high_upto0 low_upto1 pass1 slow_nand
Xturn1 VDD VSS high_over0 low_over1 turn1 slow_nor
Xpass2 VDD VSS high_upto0 low_upto2 pass2 slow_nand
Xturn2 VDD VSS high_over0 low_over2 turn2 slow_nor
Xpass3 VDD VSS high_upto0 c2_bar pass3 slow_nand
Xturn3 VDD VSS high_over0 c2_true turn3 slow_nor
Xpass4 VDD VSS high_upto0 low_upto4 pass4 slow_nand
Xturn4 VDD VSS high_over0 low_over4 turn4 slow_nor
Xpass5 VDD VSS high_upto0 low_upto5 pass5 slow_nand
Xturn5 VDD VSS high_over0 low_over5 turn5 slow_nor
Xpass6 VDD VSS high_upto0 low_upto6 pass6 slow_nand
Xturn6 VDD VSS high_over0 low_over6 turn6 slow_nor
Xpass7 VDD VSS high_upto0 pass7 slow_inverter
Xturn7 VDD VSS high_over0 turn7 slow_inverter
Xpass8 VDD VSS high_upto0 low_upto0 c4_bar pass8 slow_or_and_invert
Xturn8 VDD VSS high_over0 low_over0 c4_true turn8 slow_and_or_invert
Xpass9 VDD VSS high_upto0 low_upto1 c4_bar pass9 slow_or_and_invert
Xturn9 VDD VSS high_over0 low_over1 c4_true turn9 slow_and_or_invert
Xpass10 VDD VSS high_upto0 low_upto2 c4_bar pass10 slow_or_and_invert
Xturn10 VDD VSS high_over0 low_over2 c4_true turn10 slow_and_or_invert
Xpass11 VDD VSS high_upto0 c2_bar c4_bar pass11 slow_or_and_invert
Xturn11 VDD VSS high_over0 c2_true c4_true turn11 slow_and_or_invert
Xpass12 VDD VSS high_upto0 low_upto4 c4_bar pass12 slow_or_and_invert
Xturn12 VDD VSS high_over0 low_over4 c4_true turn12 slow_and_or_invert
Xpass13 VDD VSS high_upto0 low_upto5 c4_bar pass13 slow_or_and_invert
Xturn13 VDD VSS high_over0 low_over5 c4_true turn13 slow_and_or_invert
Xpass14 VDD VSS high_upto0 low_upto6 c4_bar pass14 slow_or_and_invert
Xturn14 VDD VSS high_over0 low_over6 c4_true turn14 slow_and_or_invert
Xpass15 VDD VSS c4_bar pass15 slow_inverter
Xturn15 VDD VSS c4_true turn15 slow_inverter
Xpass16 VDD VSS c4_bar low_upto0 high_upto2 pass16 slow_or_and_invert
Xturn16 VDD VSS c4_true low_over0 high_over2 turn16 slow_and_or_invert
Xpass17 VDD VSS c4_bar low_upto1 high_upto2 pass17 slow_or_and_invert
Xturn17 VDD VSS c4_true low_over1 high_over2 turn17 slow_and_or_invert
Xpass18 VDD VSS c4_bar low_upto2 high_upto2 pass18 slow_or_and_invert
Xturn18 VDD VSS c4_true low_over2 high_over2 turn18 slow_and_or_invert
Xpass19 VDD VSS c4_bar c2_bar high_upto2 pass19 slow_or_and_invert
Xturn19 VDD VSS c4_true c2_true high_over2 turn19 slow_and_or_invert
Xpass20 VDD VSS c4_bar low_upto4 high_upto2 pass20 slow_or_and_invert
Xturn20 VDD VSS c4_true low_over4 high_over2 turn20 slow_and_or_invert
Xpass21 VDD VSS c4_bar low_upto5 high_upto2 pass21 slow_or_and_invert
Xturn21 VDD VSS c4_true low_over5 high_over2 turn21 slow_and_or_invert
Xpass22 VDD VSS c4_bar low_upto6 high_upto2 pass22 slow_or_and_invert
Xturn22 VDD VSS c4_true low_over6 high_over2 turn22 slow_and_or_invert
Xpass23 VDD VSS high_upto2 pass23 slow_inverter
Xturn23 VDD VSS high_over2 turn23 slow_inverter
Xpass24 VDD VSS high_upto2 low_upto0 pass24 slow_nor
Xturn24 VDD VSS high_over2 low_over0 turn24 slow_nand
Xpass25 VDD VSS high_upto2 low_upto1 pass25 slow_nor
Xturn25 VDD VSS high_over2 low_over1 turn25 slow_nand
Xpass26 VDD VSS high_upto2 low_upto2 pass26 slow_nor
Xturn26 VDD VSS high_over2 low_over2 turn26 slow_nand
Xpass27 VDD VSS high_upto2 c2_bar pass27 slow_nor
Xturn27 VDD VSS high_over2 c2_true turn27 slow_nand
Xpass28 VDD VSS high_upto2 low_upto4 pass28 slow_nor
Xturn28 VDD VSS high_over2 low_over4 turn28 slow_nand
Xpass29 VDD VSS high_upto2 low_upto5 pass29 slow_nor
Xturn29 VDD VSS high_over2 low_over5 turn29 slow_nand
Xpass30 VDD VSS high_upto2 low_upto6 pass30 slow_nor
Xturn30 VDD VSS high_over2 low_over6 turn30 slow_nand

* coarse elements
Xforward0 VDD VSS forward0 pass0 forward1 delay_nand
Xbend0 VDD VSS forward0 turn0 bend0 delay_nand
Xback0 VDD VSS back1 bend0 back0 delay_nand
Xforward1 VDD VSS forward1 pass1 forward2 delay_nand
Xbend1 VDD VSS forward1 turn1 bend1 delay_nand
Xback1 VDD VSS back2 bend1 back1 delay_nand
Xforward2 VDD VSS forward2 pass2 forward3 delay_nand
Xbend2 VDD VSS forward2 turn2 bend2 delay_nand
Xback2 VDD VSS back3 bend2 back2 delay_nand
Xforward3 VDD VSS forward3 pass3 forward4 delay_nand
Xbend3 VDD VSS forward3 turn3 bend3 delay_nand
Xback3 VDD VSS back4 bend3 back3 delay_nand
Xforward4 VDD VSS forward4 pass4 forward5 delay_nand
Xbend4 VDD VSS forward4 turn4 bend4 delay_nand
Xback4 VDD VSS back5 bend4 back4 delay_nand
Xforward5 VDD VSS forward5 pass5 forward6 delay_nand
Xbend5 VDD VSS forward5 turn5 bend5 delay_nand
Xback5 VDD VSS back6 bend5 back5 delay_nand
Xforward6 VDD VSS forward6 pass6 forward7 delay_nand
Xbend6 VDD VSS forward6 turn6 bend6 delay_nand
Xback6 VDD VSS back7 bend6 back6 delay_nand
Xforward7 VDD VSS forward7 pass7 forward8 delay_nand
Xbend7 VDD VSS forward7 turn7 bend7 delay_nand
Xback7 VDD VSS back8 bend7 back7 delay_nand
Xforward8 VDD VSS forward8 pass8 forward9 delay_nand
Xbend8 VDD VSS forward8 turn8 bend8 delay_nand
Xback8 VDD VSS back9 bend8 back8 delay_nand
Xforward9 VDD VSS forward9 pass9 forward10 delay_nand
Xbend9 VDD VSS forward9 turn9 bend9 delay_nand
Xback9 VDD VSS back10 bend9 back9 delay_nand
Xforward10 VDD VSS forward10 pass10 forward11 delay_nand
Xbend10 VDD VSS forward10 turn10 bend10 delay_nand
Xback10 VDD VSS back11 bend10 back10 delay_nand
Xforward11 VDD VSS forward11 pass11 forward12 delay_nand
Xbend11 VDD VSS forward11 turn11 bend11 delay_nand
Xback11 VDD VSS back12 bend11 back11 delay_nand
Xforward12 VDD VSS forward12 pass12 forward13 delay_nand
Xbend12 VDD VSS forward12 turn12 bend12 delay_nand
Xback12 VDD VSS back13 bend12 back12 delay_nand
Xforward13 VDD VSS forward13 pass13 forward14 delay_nand
Xbend13 VDD VSS forward13 turn13 bend13 delay_nand
Xback13 VDD VSS back14 bend13 back13 delay_nand
Xforward14 VDD VSS forward14 pass14 forward15 delay_nand
Xbend14 VDD VSS forward14 turn14 bend14 delay_nand
Xback14 VDD VSS back15 bend14 back14 delay_nand
Xforward15 VDD VSS forward15 pass15 forward16 delay_nand
Xbend15 VDD VSS forward15 turn15 bend15 delay_nand
Xback15 VDD VSS back16 bend15 back15 delay_nand
Xforward16 VDD VSS forward16 pass16 forward17 delay_nand
Xbend16 VDD VSS forward16 turn16 bend16 delay_nand
Xback16 VDD VSS back17 bend16 back16 delay_nand
Xforward17 VDD VSS forward17 pass17 forward18 delay_nand
Xbend17 VDD VSS forward17 turn17 bend17 delay_nand
Xback17 VDD VSS back18 bend17 back17 delay_nand
Xforward18 VDD VSS forward18 pass18 forward19 delay_nand
Xbend18 VDD VSS forward18 turn18 bend18 delay_nand
Xback18 VDD VSS back19 bend18 back18 delay_nand
Xforward19 VDD VSS forward19 pass19 forward20 delay_nand
Xbend19 VDD VSS forward19 turn19 bend19 delay_nand
Xback19 VDD VSS back20 bend19 back19 delay_nand
Xforward20 VDD VSS forward20 pass20 forward21 delay_nand
Xbend20 VDD VSS forward20 turn20 bend20 delay_nand
Xback20 VDD VSS back21 bend20 back20 delay_nand
Xforward21 VDD VSS forward21 pass21 forward22 delay_nand
Xbend21 VDD VSS forward21 turn21 bend21 delay_nand
Xback21 VDD VSS back22 bend21 back21 delay_nand
Xforward22 VDD VSS forward22 pass22 forward23 delay_nand
Xbend22 VDD VSS forward22 turn22 bend22 delay_nand
Xback22 VDD VSS back23 bend22 back22 delay_nand
Xforward23 VDD VSS forward23 pass23 forward24 delay_nand
Xbend23 VDD VSS forward23 turn23 bend23 delay_nand
Xback23 VDD VSS back24 bend23 back23 delay_nand
Xforward24 VDD VSS forward24 pass24 forward25 delay_nand
Xbend24 VDD VSS forward24 turn24 bend24 delay_nand
Xback24 VDD VSS back25 bend24 back24 delay_nand
Xforward25 VDD VSS forward25 pass25 forward26 delay_nand
Xbend25 VDD VSS forward25 turn25 bend25 delay_nand
Xback25 VDD VSS back26 bend25 back25 delay_nand
Xforward26 VDD VSS forward26 pass26 forward27 delay_nand
Xbend26 VDD VSS forward26 turn26 bend26 delay_nand
Xback26 VDD VSS back27 bend26 back26 delay_nand
Xforward27 VDD VSS forward27 pass27 forward28 delay_nand
Xbend27 VDD VSS forward27 turn27 bend27 delay_nand
Xback27 VDD VSS back28 bend27 back27 delay_nand
Xforward28 VDD VSS forward28 pass28 forward29 delay_nand
Xbend28 VDD VSS forward28 turn28 bend28 delay_nand
Xback28 VDD VSS back29 bend28 back28 delay_nand
Xforward29 VDD VSS forward29 pass29 forward30 delay_nand
Xbend29 VDD VSS forward29 turn29 bend29 delay_nand
Xback29 VDD VSS back30 bend29 back29 delay_nand
Xforward30 VDD VSS forward30 pass30 forward31 delay_nand
Xbend30 VDD VSS forward30 turn30 bend30 delay_nand
Xback30 VDD VSS back31 bend30 back30 delay_nand
Xforward31 VDD VSS forward31 VSS forward32 delay_nand
Xbend31 VDD VSS forward31 VDD bend31 delay_nand
Xback31 VDD VSS VDD bend31 back31 delay_nand

* fine stage
* The step gate keeps the buffer's large input off back0, whose stacked fall would otherwise
* lag its rise by half again and skew the output's duty. A disconnected unit is parked at VDD,
* the fine node's level while the input rests low, so a code set then does not disturb the line.
* The switches' resistance shields the units and drifts with the corner, so the switches are
* slvt, and the buffer's unequal stack trims the fine step to a sixteenth of a coarse step.
Xstep VDD VSS back0 VDD step delay_nand fins_n=10 fins_p=12
Xbuffer VDD VSS step VDD fine buffer_nand fins_n=38 fins_p=23 fins_rail=26
Xf0_bar VDD VSS f0 f0_bar inverter fins_n=1 fins_p=1
Xf0_true VDD VSS f0_bar f0_true inverter fins_n=1 fins_p=1
Nmn_switch0 fine f0_true load0 VSS nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one unit, slvt so its resistance moves little between corners
Nmp_switch0 fine f0_bar load0 VDD pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one unit, as the n device
Nmp_keep0 load0 f0_true VDD VDD pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin a unit parks it high while it is off
Xload0 VDD VSS load0 dummy0 delay_inverter fins_n=6 fins_p=7
Xf1_bar VDD VSS f1 f1_bar inverter fins_n=2 fins_p=2
Xf1_true VDD VSS f1_bar f1_true inverter fins_n=2 fins_p=2
Nmn_switch1 fine f1_true load1 VSS nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 2 units, slvt so its resistance moves little between corners
Nmp_switch1 fine f1_bar load1 VDD pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 2 units, as the n device
Nmp_keep1 load1 f1_true VDD VDD pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one fin a unit parks it high while it is off
Xload1 VDD VSS load1 dummy1 delay_inverter fins_n=12 fins_p=14
Xf2_bar VDD VSS f2 f2_bar inverter fins_n=4 fins_p=4
Xf2_true VDD VSS f2_bar f2_true inverter fins_n=4 fins_p=4
Nmn_switch2 fine f2_true load2 VSS nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 4 units, slvt so its resistance moves little between corners
Nmp_switch2 fine f2_bar load2 VDD pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 4 units, as the n device
Nmp_keep2 load2 f2_true VDD VDD pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one fin a unit parks it high while it is off
Xload2 VDD VSS load2 dummy2 delay_inverter fins_n=24 fins_p=28
Xf3_bar VDD VSS f3 f3_bar inverter fins_n=8 fins_p=8
Xf3_true VDD VSS f3_bar f3_true inverter fins_n=8 fins_p=8
Nmn_switch3 fine f3_true load3 VSS nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 8 units, slvt so its resistance moves little between corners
Nmp_switch3 fine f3_bar load3 VDD pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 8 units, as the n device
Nmp_keep3 load3 f3_true VDD VDD pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one fin a unit parks it high while it is off
Xload3 VDD VSS load3 dummy3 delay_inverter fins_n=48 fins_p=56

* output driver
Xdriver VDD VSS fine out delay_inverter fins_n=4 fins_p=4

* wire load
* A load net of m units carries the wire of m unit cells.
Cw_sel_bar sel_bar VSS {cwire*wires}
Cw_c0_bar c0_bar VSS {cwire*wires}
Cw_c0_true c0_true VSS {cwire*wires}
Cw_c1_bar c1_bar VSS {cwire*wires}
Cw_c1_true c1_true VSS {cwire*wires}
Cw_c2_bar c2_bar VSS {cwire*wires}
Cw_c2_true c2_true VSS {cwire*wires}
Cw_c3_bar c3_bar VSS {cwire*wires}
Cw_c3_true c3_true VSS {cwire*wires}
Cw_c4_bar c4_bar VSS {cwire*wires}
Cw_c4_true c4_true VSS {cwire*wires}
Cw_low_upto0 low_upto0 VSS {cwire*wires}
Cw_low_over0 low_over0 VSS {cwire*wires}
Cw_low_upto1 low_upto1 VSS {cwire*wires}
Cw_low_over1 low_over1 VSS {cwire*wires}
Cw_low_upto2 low_upto2 VSS {cwire*wires}
Cw_low_over2 low_over2 VSS {cwire*wires}
Cw_low_upto4 low_upto4 VSS {cwire*wires}
Cw_low_over4 low_over4 VSS {cwire*wires}
Cw_low_upto5 low_upto5 VSS {cwire*wires}
Cw_low_over5 low_over5 VSS {cwire*wires}
Cw_low_upto6 low_upto6 VSS {cwire*wires}
Cw_low_over6 low_over6 VSS {cwire*wires}
Cw_high_upto0 high_upto0 VSS {cwire*wires}
Cw_high_over0 high_over0 VSS {cwire*wires}
Cw_high_upto2 high_upto2 VSS {cwire*wires}
Cw_high_over2 high_over2 VSS {cwire*wires}
Cw_pass0 pass0 VSS {cwire*wires}
Cw_turn0 turn0 VSS {cwire*wires}
Cw_pass1 pass1 VSS {cwire*wires}
Cw_turn1 turn1 VSS {cwire*wires}
Cw_pass2 pass2 VSS {cwire*wires}
Cw_turn2 turn2 VSS {cwire*wires}
Cw_pass3 pass3 VSS {cwire*wires}
Cw_turn3 turn3 VSS {cwire*wires}
Cw_pass4 pass4 VSS {cwire*wires}
Cw_turn4 turn4 VSS {cwire*wires}
Cw_pass5 pass5 VSS {cwire*wires}
Cw_turn5 turn5 VSS {cwire*wires}
Cw_pass6 pass6 VSS {cwire*wires}
Cw_turn6 turn6 VSS {cwire*wires}
Cw_pass7 pass7 VSS {cwire*wires}
Cw_turn7 turn7 VSS {cwire*wires}
Cw_pass8 pass8 VSS {cwire*wires}
Cw_turn8 turn8 VSS {cwire*wires}
Cw_pass9 pass9 VSS {cwire*wires}
Cw_turn9 turn9 VSS {cwire*wires}
Cw_pass10 pass10 VSS {cwire*wires}
Cw_turn10 turn10 VSS {cwire*wires}
Cw_pass11 pass11 VSS {cwire*wires}
Cw_turn11 turn11 VSS {cwire*wires}
Cw_pass12 pass12 VSS {cwire*wires}
Cw_turn12 turn12 VSS {cwire*wires}
Cw_pass13 pass13 VSS {cwire*wires}
Cw_turn13 turn13 VSS {cwire*wires}
Cw_pass14 pass14 VSS {cwire*wires}
Cw_turn14 turn14 VSS {cwire*wires}
Cw_pass15 pass15 VSS {cwire*wires}
Cw_turn15 turn15 VSS {cwire*wires}
Cw_pass16 pass16 VSS {cwire*wires}
Cw_turn16 turn16 VSS {cwire*wires}
Cw_pass17 pass17 VSS {cwire*wires}
Cw_turn17 turn17 VSS {cwire*wires}
Cw_pass18 pass18 VSS {cwire*wires}
Cw_turn18 turn18 VSS {cwire*wires}
Cw_pass19 pass19 VSS {cwire*wires}
Cw_turn19 turn19 VSS {cwire*wires}
Cw_pass20 pass20 VSS {cwire*wires}
Cw_turn20 turn20 VSS {cwire*wires}
Cw_pass21 pass21 VSS {cwire*wires}
Cw_turn21 turn21 VSS {cwire*wires}
Cw_pass22 pass22 VSS {cwire*wires}
Cw_turn22 turn22 VSS {cwire*wires}
Cw_pass23 pass23 VSS {cwire*wires}
Cw_turn23 turn23 VSS {cwire*wires}
Cw_pass24 pass24 VSS {cwire*wires}
Cw_turn24 turn24 VSS {cwire*wires}
Cw_pass25 pass25 VSS {cwire*wires}
Cw_turn25 turn25 VSS {cwire*wires}
Cw_pass26 pass26 VSS {cwire*wires}
Cw_turn26 turn26 VSS {cwire*wires}
Cw_pass27 pass27 VSS {cwire*wires}
Cw_turn27 turn27 VSS {cwire*wires}
Cw_pass28 pass28 VSS {cwire*wires}
Cw_turn28 turn28 VSS {cwire*wires}
Cw_pass29 pass29 VSS {cwire*wires}
Cw_turn29 turn29 VSS {cwire*wires}
Cw_pass30 pass30 VSS {cwire*wires}
Cw_turn30 turn30 VSS {cwire*wires}
Cw_forward0 forward0 VSS {cwire*wires}
Cw_bend0 bend0 VSS {cwire*wires}
Cw_back0 back0 VSS {cwire*wires}
Cw_forward1 forward1 VSS {cwire*wires}
Cw_bend1 bend1 VSS {cwire*wires}
Cw_back1 back1 VSS {cwire*wires}
Cw_forward2 forward2 VSS {cwire*wires}
Cw_bend2 bend2 VSS {cwire*wires}
Cw_back2 back2 VSS {cwire*wires}
Cw_forward3 forward3 VSS {cwire*wires}
Cw_bend3 bend3 VSS {cwire*wires}
Cw_back3 back3 VSS {cwire*wires}
Cw_forward4 forward4 VSS {cwire*wires}
Cw_bend4 bend4 VSS {cwire*wires}
Cw_back4 back4 VSS {cwire*wires}
Cw_forward5 forward5 VSS {cwire*wires}
Cw_bend5 bend5 VSS {cwire*wires}
Cw_back5 back5 VSS {cwire*wires}
Cw_forward6 forward6 VSS {cwire*wires}
Cw_bend6 bend6 VSS {cwire*wires}
Cw_back6 back6 VSS {cwire*wires}
Cw_forward7 forward7 VSS {cwire*wires}
Cw_bend7 bend7 VSS {cwire*wires}
Cw_back7 back7 VSS {cwire*wires}
Cw_forward8 forward8 VSS {cwire*wires}
Cw_bend8 bend8 VSS {cwire*wires}
Cw_back8 back8 VSS {cwire*wires}
Cw_forward9 forward9 VSS {cwire*wires}
Cw_bend9 bend9 VSS {cwire*wires}
Cw_back9 back9 VSS {cwire*wires}
Cw_forward10 forward10 VSS {cwire*wires}
Cw_bend10 bend10 VSS {cwire*wires}
Cw_back10 back10 VSS {cwire*wires}
Cw_forward11 forward11 VSS {cwire*wires}
Cw_bend11 bend11 VSS {cwire*wires}
Cw_back11 back11 VSS {cwire*wires}
Cw_forward12 forward12 VSS {cwire*wires}
Cw_bend12 bend12 VSS {cwire*wires}
Cw_back12 back12 VSS {cwire*wires}
Cw_forward13 forward13 VSS {cwire*wires}
Cw_bend13 bend13 VSS {cwire*wires}
Cw_back13 back13 VSS {cwire*wires}
Cw_forward14 forward14 VSS {cwire*wires}
Cw_bend14 bend14 VSS {cwire*wires}
Cw_back14 back14 VSS {cwire*wires}
Cw_forward15 forward15 VSS {cwire*wires}
Cw_bend15 bend15 VSS {cwire*wires}
Cw_back15 back15 VSS {cwire*wires}
Cw_forward16 forward16 VSS {cwire*wires}
Cw_bend16 bend16 VSS {cwire*wires}
Cw_back16 back16 VSS {cwire*wires}
Cw_forward17 forward17 VSS {cwire*wires}
Cw_bend17 bend17 VSS {cwire*wires}
Cw_back17 back17 VSS {cwire*wires}
Cw_forward18 forward18 VSS {cwire*wires}
Cw_bend18 bend18 VSS {cwire*wires}
Cw_back18 back18 VSS {cwire*wires}
Cw_forward19 forward19 VSS {cwire*wires}
Cw_bend19 bend19 VSS {cwire*wires}
Cw_back19 back19 VSS {cwire*wires}
Cw_forward20 forward20 VSS {cwire*wires}
Cw_bend20 bend20 VSS {cwire*wires}
Cw_back20 back20 VSS {cwire*wires}
Cw_forward21 forward21 VSS {cwire*wires}
Cw_bend21 bend21 VSS {cwire*wires}
Cw_back21 back21 VSS {cwire*wires}
Cw_forward22 forward22 VSS {cwire*wires}
Cw_bend22 bend22 VSS {cwire*wires}
Cw_back22 back22 VSS {cwire*wires}
Cw_forward23 forward23 VSS {cwire*wires}
Cw_bend23 bend23 VSS {cwire*wires}
Cw_back23 back23 VSS {cwire*wires}
Cw_forward24 forward24 VSS {cwire*wires}
Cw_bend24 bend24 VSS {cwire*wires}
Cw_back24 back24 VSS {cwire*wires}
Cw_forward25 forward25 VSS {cwire*wires}
Cw_bend25 bend25 VSS {cwire*wires}
Cw_back25 back25 VSS {cwire*wires}
Cw_forward26 forward26 VSS {cwire*wires}
Cw_bend26 bend26 VSS {cwire*wires}
Cw_back26 back26 VSS {cwire*wires}
Cw_forward27 forward27 VSS {cwire*wires}
Cw_bend27 bend27 VSS {cwire*wires}
Cw_back27 back27 VSS {cwire*wires}
Cw_forward28 forward28 VSS {cwire*wires}
Cw_bend28 bend28 VSS {cwire*wires}
Cw_back28 back28 VSS {cwire*wires}
Cw_forward29 forward29 VSS {cwire*wires}
Cw_bend29 bend29 VSS {cwire*wires}
Cw_back29 back29 VSS {cwire*wires}
Cw_forward30 forward30 VSS {cwire*wires}
Cw_bend30 bend30 VSS {cwire*wires}
Cw_back30 back30 VSS {cwire*wires}
Cw_forward31 forward31 VSS {cwire*wires}
Cw_bend31 bend31 VSS {cwire*wires}
Cw_back31 back31 VSS {cwire*wires}
Cw_forward32 forward32 VSS {cwire*wires}
Cw_step step VSS {cwire*wires}
Cw_fine fine VSS {cwire*wires}
Cw_f0_bar f0_bar VSS {cwire*wires}
Cw_f0_true f0_true VSS {cwire*wires}
Cw_load0 load0 VSS {cwire*wires}
Cw_dummy0 dummy0 VSS {cwire*wires}
Cw_f1_bar f1_bar VSS {cwire*wires}
Cw_f1_true f1_true VSS {cwire*wires}
Cw_load1 load1 VSS {2*cwire*wires}
Cw_dummy1 dummy1 VSS {cwire*wires}
Cw_f2_bar f2_bar VSS {cwire*wires}
Cw_f2_true f2_true VSS {cwire*wires}
Cw_load2 load2 VSS {4*cwire*wires}
Cw_dummy2 dummy2 VSS {cwire*wires}
Cw_f3_bar f3_bar VSS {cwire*wires}
Cw_f3_true f3_true VSS {cwire*wires}
Cw_load3 load3 VSS {8*cwire*wires}
Cw_dummy3 dummy3 VSS {cwire*wires}
Cw_out out VSS {cwire*wires}
.ends dcdl
