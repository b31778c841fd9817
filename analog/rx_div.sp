.subckt rx_div VDD VSS clk rstb rph0 rph1 rph2 rph3 rclk
.param fin_area=1.08e-15 fin_perimeter=8e-8

* reset
Nreset_n reset rstb VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static control
Nreset_p reset rstb VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static control

* arm on the next low clock
* rstb only takes effect once clk is low, so a release while clk is high waits for the next rising edge instead of clocking the slave at once.
Nclock_low_n clock_low clk VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: small extra load on clk
Nclock_low_p clock_low clk VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as the n device
Narm_set arm_bar rstb VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: disarms at once when rstb falls, over the keeper
Narm_clear_enable arm_bar rstb arm_stack VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: clears only with rstb high
Narm_clear_clock arm_stack clock_low VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: and only while clk is low
Narmed_n armed arm_bar VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static control
Narmed_p armed arm_bar VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static control
Narm_hold_n arm_bar armed VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: keeper, weak against the set and clear devices
Narm_hold_p arm_bar armed VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as the n device

* clock gate
Ngate_nc clock_bar clk gate_stack VSS nmos_rvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: falling edge through the stack, balanced against the pull-up
Ngate_nr gate_stack armed VSS VSS nmos_rvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: as the clock device, static while running
Ngate_pc clock_bar clk VDD VDD pmos_rvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ 5 fins: rise matched to the stack's fall over corners
Ngate_pr clock_bar armed VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: holds clock_bar high until armed

* true and complement clocks
Ntrue_n clock_true clock_bar VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: drives the slave's two 3-fin clock devices
Ntrue_p clock_true clock_bar VDD VDD pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: as the n device
Npass_n clock_bar VDD clock_comp VSS nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: always-on pass gate in place of the true leg's inverter, master clock within 1.5 ps of half a period at every corner
Npass_p clock_bar VSS clock_comp VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: completes the pass gate for both edges

* slave latch
Nslave_comp_clock slave_comp clock_true slave_comp_stack VSS nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: clock device next to the node
Nslave_comp_data slave_comp_stack master_true VSS VSS nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: pulls the node down against the keeper
Nslave_true_clock slave_true clock_true slave_true_stack VSS nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: clock device next to the node
Nslave_true_data slave_true_stack master_comp VSS VSS nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: pulls the node down against the keeper
Nslave_true_keep_p slave_true slave_comp VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: cross-coupled keeper, weak against the stack
Nslave_true_keep_n slave_true slave_comp VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: cross-coupled keeper
Nslave_comp_keep_p slave_comp slave_true VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: cross-coupled keeper, weak against the stack
Nslave_comp_keep_n slave_comp slave_true VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: cross-coupled keeper
Nslave_reset_true slave_true reset VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: overrides the keeper in reset
Nslave_reset_comp slave_comp rstb VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: overrides the keeper in reset

* master latch
Nmaster_comp_clock master_comp clock_comp master_comp_stack VSS nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: clock device next to the node
Nmaster_comp_data master_comp_stack slave_comp VSS VSS nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: pulls the node down against the keeper
Nmaster_true_clock master_true clock_comp master_true_stack VSS nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: clock device next to the node
Nmaster_true_data master_true_stack slave_true VSS VSS nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: pulls the node down against the keeper
Nmaster_true_keep_p master_true master_comp VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: cross-coupled keeper, weak against the stack
Nmaster_true_keep_n master_true master_comp VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: cross-coupled keeper
Nmaster_comp_keep_p master_comp master_true VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: cross-coupled keeper, weak against the stack
Nmaster_comp_keep_n master_comp master_true VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: cross-coupled keeper
Nmaster_reset_true master_true rstb VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: agrees with the transparent master in reset
Nmaster_reset_comp master_comp reset VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: agrees with the transparent master in reset

* phase 0 buffer
Nphase0_first_n phase0_first slave_comp VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: light, equal load on all four latch nodes
Nphase0_first_p phase0_first slave_comp VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the n device
Nphase0_second_n phase0_second phase0_first VSS VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: fan-out of about 3 into the output stage
Nphase0_second_p phase0_second phase0_first VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: as the n device
Nphase0_out_n rph0 phase0_second VSS VSS nmos_rvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ 20 fins: 9 ps edge into eight slicer clocks and their routes at tt
Nphase0_out_p rph0 phase0_second VDD VDD pmos_rvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ 20 fins: as the n device

* phase 1 buffer
Nphase1_first_n phase1_first master_true VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: light, equal load on all four latch nodes
Nphase1_first_p phase1_first master_true VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the n device
Nphase1_second_n phase1_second phase1_first VSS VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: fan-out of about 3 into the output stage
Nphase1_second_p phase1_second phase1_first VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: as the n device
Nphase1_out_n rph1 phase1_second VSS VSS nmos_rvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ 20 fins: 9 ps edge into eight slicer clocks and their routes at tt
Nphase1_out_p rph1 phase1_second VDD VDD pmos_rvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ 20 fins: as the n device

* phase 2 buffer
Nphase2_first_n phase2_first slave_true VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: light, equal load on all four latch nodes
Nphase2_first_p phase2_first slave_true VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the n device
Nphase2_second_n phase2_second phase2_first VSS VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: fan-out of about 3 into the output stage
Nphase2_second_p phase2_second phase2_first VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: as the n device
Nphase2_out_n rph2 phase2_second VSS VSS nmos_rvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ 20 fins: 9 ps edge into eight slicer clocks and their routes at tt
Nphase2_out_p rph2 phase2_second VDD VDD pmos_rvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ 20 fins: as the n device

* phase 3 buffer
Nphase3_first_n phase3_first master_comp VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: light, equal load on all four latch nodes
Nphase3_first_p phase3_first master_comp VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the n device
Nphase3_second_n phase3_second phase3_first VSS VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: fan-out of about 3 into the output stage
Nphase3_second_p phase3_second phase3_first VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: as the n device
Nphase3_out_n rph3 phase3_second VSS VSS nmos_rvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ 20 fins: 9 ps edge into eight slicer clocks and their routes at tt
Nphase3_out_p rph3 phase3_second VDD VDD pmos_rvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ 20 fins: as the n device

* latch taps
* Each latch node carries one tap of two inverters, so the rclk buffer on master_true loads it exactly as the other three are loaded.
Ntap0_first_n tap0_first slave_comp VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: same load as the rclk tap on master_true
Ntap0_first_p tap0_first slave_comp VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as the n device
Ntap0_second_n tap0_second tap0_first VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the rclk tap's second stage
Ntap0_second_p tap0_second tap0_first VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the n device
Ntap1_first_n tap1_first master_true VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: rclk's own tap, the smallest load on the latch
Ntap1_first_p tap1_first master_true VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as the n device
Ntap1_second_n tap1_second tap1_first VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: fan-out of 2 into the rclk output stage
Ntap1_second_p tap1_second tap1_first VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the n device
Ntap2_first_n tap2_first slave_true VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: same load as the rclk tap on master_true
Ntap2_first_p tap2_first slave_true VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as the n device
Ntap2_second_n tap2_second tap2_first VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the rclk tap's second stage
Ntap2_second_p tap2_second tap2_first VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the n device
Ntap3_first_n tap3_first master_comp VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: same load as the rclk tap on master_true
Ntap3_first_p tap3_first master_comp VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as the n device
Ntap3_second_n tap3_second tap3_first VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the rclk tap's second stage
Ntap3_second_p tap3_second tap3_first VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: as the n device

* rclk buffer
Nrclk_out_n rclk tap1_second VSS VSS nmos_rvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ 5 fins: 7 ps edge into two flop clock pins and three routes at tt
Nrclk_out_p rclk tap1_second VDD VDD pmos_rvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ 5 fins: as the n device

Cw_reset reset VSS {cwire*wires}
Cw_clock_low clock_low VSS {cwire*wires}
Cw_arm_bar arm_bar VSS {cwire*wires}
Cw_arm_stack arm_stack VSS {cwire*wires}
Cw_armed armed VSS {cwire*wires}
Cw_clock_bar clock_bar VSS {cwire*wires}
Cw_gate_stack gate_stack VSS {cwire*wires}
Cw_clock_true clock_true VSS {cwire*wires}
Cw_clock_comp clock_comp VSS {cwire*wires}
Cw_slave_comp slave_comp VSS {cwire*wires}
Cw_slave_comp_stack slave_comp_stack VSS {cwire*wires}
Cw_slave_true slave_true VSS {cwire*wires}
Cw_slave_true_stack slave_true_stack VSS {cwire*wires}
Cw_master_comp master_comp VSS {cwire*wires}
Cw_master_comp_stack master_comp_stack VSS {cwire*wires}
Cw_master_true master_true VSS {cwire*wires}
Cw_master_true_stack master_true_stack VSS {cwire*wires}
Cw_phase0_first phase0_first VSS {cwire*wires}
Cw_phase0_second phase0_second VSS {cwire*wires}
Cw_rph0 rph0 VSS {cwire*wires}
Cw_phase1_first phase1_first VSS {cwire*wires}
Cw_phase1_second phase1_second VSS {cwire*wires}
Cw_rph1 rph1 VSS {cwire*wires}
Cw_phase2_first phase2_first VSS {cwire*wires}
Cw_phase2_second phase2_second VSS {cwire*wires}
Cw_rph2 rph2 VSS {cwire*wires}
Cw_phase3_first phase3_first VSS {cwire*wires}
Cw_phase3_second phase3_second VSS {cwire*wires}
Cw_rph3 rph3 VSS {cwire*wires}
Cw_tap0_first tap0_first VSS {cwire*wires}
Cw_tap0_second tap0_second VSS {cwire*wires}
Cw_tap1_first tap1_first VSS {cwire*wires}
Cw_tap1_second tap1_second VSS {cwire*wires}
Cw_tap2_first tap2_first VSS {cwire*wires}
Cw_tap2_second tap2_second VSS {cwire*wires}
Cw_tap3_first tap3_first VSS {cwire*wires}
Cw_tap3_second tap3_second VSS {cwire*wires}
Cw_rclk rclk VSS {cwire*wires}
.ends rx_div
