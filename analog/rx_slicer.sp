.subckt rx_slicer VDD VSS inp inn clk short t0 t1 t2 t3 t4 q qb
.param fin_area=1.08e-15 fin_perimeter=8e-8

* input short switch
Nshort_n inp short inn VSS nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: 1.8 kohm with Nshort_p at 0.5 V, a quarter of that with a lane's four slicers
Nshort_p inp short_bar inn VDD pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: carries the switch at the top of the common-mode range
Nshort_invert_n short_bar short VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static control
Nshort_invert_p short_bar short VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static control

* clocked tail and input pair
Ntail tail clk VSS VSS nmos_lvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: integration current, half the clock load
Ninput_p side_p inp tail VSS nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ 12 fins: pair offset sigma 8 mV, slvt for 0.3 V common mode
Ninput_n side_n inn tail VSS nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ 12 fins: matched to Ninput_p

* cross-coupled latch
Nlatch_n_p latch_p latch_n side_p VSS nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: regeneration speed, a third of the pair
Nlatch_n_n latch_n latch_p side_n VSS nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: matched to Nlatch_n_p
Nlatch_p_p latch_p latch_n VDD VDD pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: restores the high side
Nlatch_p_n latch_n latch_p VDD VDD pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: matched to Nlatch_p_p

* precharge
Nreset_latch_p latch_p clk VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: resets latch_p well inside the low phase
Nreset_latch_n latch_n clk VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: matched to Nreset_latch_p
Nreset_side_p side_p clk VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: resets side_p and its varactors in the low phase
Nreset_side_n side_n clk VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: matched to Nreset_side_p

* output buffers
Nbuffer_p_n set latch_p VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: the same load on latch_p whatever the last decision
Nbuffer_p_p set latch_p VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: drives set high as latch_p falls
Nbuffer_n_n reset latch_n VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: matched to Nbuffer_p_n
Nbuffer_n_p reset latch_n VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: matched to Nbuffer_p_p

* set-reset latch
Nnor_qb_set qb set VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: pulls qb low on set
Nnor_qb_q qb q VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: holds qb low
Nnor_qb_up_set stack_qb set VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: series pull-up of qb
Nnor_qb_up_q qb q stack_qb VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: series pull-up of qb
Nnor_q_reset q reset VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: pulls q low on reset
Nnor_q_qb q qb VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: holds q low
Nnor_q_up_reset stack_q reset VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: series pull-up of q
Nnor_q_up_qb q qb stack_q VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: series pull-up of q

* trim varactors on side_p
Nvaractor_p0 t0_bar side_p t0_bar VSS nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: weight 1, inverted while t0 is high
Nvaractor_p1 t1_bar side_p t1_bar VSS nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: weight 2, inverted while t1 is high
Nvaractor_p2 t2_bar side_p t2_bar VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: weight 4, inverted while t2 is high
Nvaractor_p3 t3_bar side_p t3_bar VSS nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 fins: weight 8, inverted while t3 is high
Nvaractor_p4 t4_bar side_p t4_bar VSS nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ 32 fins: weight 16, inverted while t4 is high
Nvaractor_p_spare plate_high side_p plate_high VSS nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: never inverted, matches Nvaractor_n_fixed

* trim varactors on side_n
Nvaractor_n0 t0_buffer side_n t0_buffer VSS nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: weight 1, inverted while t0 is low
Nvaractor_n1 t1_buffer side_n t1_buffer VSS nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: weight 2, inverted while t1 is low
Nvaractor_n2 t2_buffer side_n t2_buffer VSS nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: weight 4, inverted while t2 is low
Nvaractor_n3 t3_buffer side_n t3_buffer VSS nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 fins: weight 8, inverted while t3 is low
Nvaractor_n4 t4_buffer side_n t4_buffer VSS nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ 32 fins: weight 16, inverted while t4 is low
Nvaractor_n_fixed plate_low side_n plate_low VSS nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: always inverted, balances code 16

* plate drivers
Ninvert0_n t0_bar t0 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: holds the weight 1 plate at VSS while side_p falls
Ninvert0_p t0_bar t0 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: holds the plate high while the varactor is off
Nrepeat0_n t0_buffer t0_bar VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: matched to Ninvert0_n
Nrepeat0_p t0_buffer t0_bar VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: matched to Ninvert0_p
Ninvert1_n t1_bar t1 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: holds the weight 2 plate at VSS while side_p falls
Ninvert1_p t1_bar t1 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: holds the plate high while the varactor is off
Nrepeat1_n t1_buffer t1_bar VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: matched to Ninvert1_n
Nrepeat1_p t1_buffer t1_bar VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: matched to Ninvert1_p
Ninvert2_n t2_bar t2 VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: holds the weight 4 plate at VSS while side_p falls
Ninvert2_p t2_bar t2 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: holds the plate high while the varactor is off
Nrepeat2_n t2_buffer t2_bar VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: matched to Ninvert2_n
Nrepeat2_p t2_buffer t2_bar VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: matched to Ninvert2_p
Ninvert3_n t3_bar t3 VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: holds the weight 8 plate at VSS while side_p falls
Ninvert3_p t3_bar t3 VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: holds the plate high while the varactor is off
Nrepeat3_n t3_buffer t3_bar VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: matched to Ninvert3_n
Nrepeat3_p t3_buffer t3_bar VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: matched to Ninvert3_p
Ninvert4_n t4_bar t4 VSS VSS nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: holds the weight 16 plate at VSS while side_p falls
Ninvert4_p t4_bar t4 VDD VDD pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: holds the plate high while the varactor is off
Nrepeat4_n t4_buffer t4_bar VSS VSS nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 fins: matched to Ninvert4_n
Nrepeat4_p t4_buffer t4_bar VDD VDD pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: matched to Ninvert4_p
Nplate_low_n plate_low VDD VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as strong as the weight 1 plate driver
Nplate_low_p plate_low VDD VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: never on, matches Ninvert0_p
Nplate_high_n plate_high VSS VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: never on, matches Ninvert0_n
Nplate_high_p plate_high VSS VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as strong as the weight 1 plate driver

* wire load
Cw_tail tail VSS {cwire*wires}
Cw_side_p side_p VSS {cwire*wires}
Cw_side_n side_n VSS {cwire*wires}
Cw_latch_p latch_p VSS {cwire*wires}
Cw_latch_n latch_n VSS {cwire*wires}
Cw_set set VSS {cwire*wires}
Cw_reset reset VSS {cwire*wires}
Cw_stack_q stack_q VSS {cwire*wires}
Cw_stack_qb stack_qb VSS {cwire*wires}
Cw_q q VSS {cwire*wires}
Cw_qb qb VSS {cwire*wires}
Cw_short_bar short_bar VSS {cwire*wires}
Cw_t0_bar t0_bar VSS {cwire*wires}
Cw_t1_bar t1_bar VSS {cwire*wires}
Cw_t2_bar t2_bar VSS {cwire*wires}
Cw_t3_bar t3_bar VSS {cwire*wires}
Cw_t4_bar t4_bar VSS {cwire*wires}
Cw_t0_buffer t0_buffer VSS {cwire*wires}
Cw_t1_buffer t1_buffer VSS {cwire*wires}
Cw_t2_buffer t2_buffer VSS {cwire*wires}
Cw_t3_buffer t3_buffer VSS {cwire*wires}
Cw_t4_buffer t4_buffer VSS {cwire*wires}
Cw_plate_low plate_low VSS {cwire*wires}
Cw_plate_high plate_high VSS {cwire*wires}
.ends rx_slicer
