.subckt tx_mux4 VDD VSS d0 d1 d2 d3 ph0 ph1 ph2 ph3 out
.param fin_area=1.08e-15 fin_perimeter=8e-8

* window select
* the stack's middle device against the 3-fin pull-ups sets the duty error, so retune it if the phase edges change
Nmp_select0_data select0 d0 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins against the 7-fin stack hold the duty error near zero
Nmp_select0_open select0 ph0 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins, as the data pull-up
Nmp_select0_close select0 ph3 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: closing the window times the falling data edge
Nmn_select0_open select0 ph0 select0_upper VSS nmos_rvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: opens the window, next to the output
Nmn_select0_close select0_upper ph3 select0_lower VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: the middle of the stack trims the rising data edge to zero duty error with equally loaded phases
Nmn_select0_data select0_lower d0 VSS VSS nmos_rvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: data settles a half period ahead, at the rail end
Nmp_select1_data select1 d1 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins against the 7-fin stack hold the duty error near zero
Nmp_select1_open select1 ph1 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins, as the data pull-up
Nmp_select1_close select1 ph0 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: closing the window times the falling data edge
Nmn_select1_open select1 ph1 select1_upper VSS nmos_rvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: opens the window, next to the output
Nmn_select1_close select1_upper ph0 select1_lower VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: the middle of the stack trims the rising data edge to zero duty error with equally loaded phases
Nmn_select1_data select1_lower d1 VSS VSS nmos_rvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: data settles a half period ahead, at the rail end
Nmp_select2_data select2 d2 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins against the 7-fin stack hold the duty error near zero
Nmp_select2_open select2 ph2 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins, as the data pull-up
Nmp_select2_close select2 ph1 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: closing the window times the falling data edge
Nmn_select2_open select2 ph2 select2_upper VSS nmos_rvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: opens the window, next to the output
Nmn_select2_close select2_upper ph1 select2_lower VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: the middle of the stack trims the rising data edge to zero duty error with equally loaded phases
Nmn_select2_data select2_lower d2 VSS VSS nmos_rvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: data settles a half period ahead, at the rail end
Nmp_select3_data select3 d3 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins against the 7-fin stack hold the duty error near zero
Nmp_select3_open select3 ph3 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins, as the data pull-up
Nmp_select3_close select3 ph2 VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: closing the window times the falling data edge
Nmn_select3_open select3 ph3 select3_upper VSS nmos_rvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: opens the window, next to the output
Nmn_select3_close select3_upper ph2 select3_lower VSS nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: the middle of the stack trims the rising data edge to zero duty error with equally loaded phases
Nmn_select3_data select3_lower d3 VSS VSS nmos_rvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins: data settles a half period ahead, at the rail end

* merge
Nmp_merge0 merged select0 VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: rising data edge, balanced against the 4-fin stacks
Nmp_merge1 merged select1 VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: rising data edge, balanced against the 4-fin stacks
Nmp_merge2 merged select2 VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: rising data edge, balanced against the 4-fin stacks
Nmp_merge3 merged select3 VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: rising data edge, balanced against the 4-fin stacks
Nmn_merge0_0 merged select0 merge0_1 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge0_1 merge0_1 select1 merge0_2 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge0_2 merge0_2 select2 merge0_3 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge0_3 merge0_3 select3 VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge1_0 merged select1 merge1_1 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge1_1 merge1_1 select2 merge1_2 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge1_2 merge1_2 select3 merge1_3 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge1_3 merge1_3 select0 VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge2_0 merged select2 merge2_1 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge2_1 merge2_1 select3 merge2_2 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge2_2 merge2_2 select0 merge2_3 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge2_3 merge2_3 select1 VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge3_0 merged select3 merge3_1 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge3_1 merge3_1 select0 merge3_2 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge3_2 merge3_2 select1 merge3_3 VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads
Nmn_merge3_3 merge3_3 select2 VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins in each of four rotated stacks: every window sees the same delay, and the stack's own capacitance swamps its three wire loads

* output buffer
Nmp_buffer buffered merged VDD VDD pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ fan-out of two into the output stage
Nmn_buffer buffered merged VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fan-out of two into the output stage
Nmp_out out buffered VDD VDD pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ drives the tx_pod input well inside the 25 ps edge
Nmn_out out buffered VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ drives the tx_pod input well inside the 25 ps edge

* wire load
Cw_select0 select0 VSS {cwire*wires}
Cw_select0_upper select0_upper VSS {cwire*wires}
Cw_select0_lower select0_lower VSS {cwire*wires}
Cw_select1 select1 VSS {cwire*wires}
Cw_select1_upper select1_upper VSS {cwire*wires}
Cw_select1_lower select1_lower VSS {cwire*wires}
Cw_select2 select2 VSS {cwire*wires}
Cw_select2_upper select2_upper VSS {cwire*wires}
Cw_select2_lower select2_lower VSS {cwire*wires}
Cw_select3 select3 VSS {cwire*wires}
Cw_select3_upper select3_upper VSS {cwire*wires}
Cw_select3_lower select3_lower VSS {cwire*wires}
Cw_merge0_1 merge0_1 VSS {cwire*wires}
Cw_merge0_2 merge0_2 VSS {cwire*wires}
Cw_merge0_3 merge0_3 VSS {cwire*wires}
Cw_merge1_1 merge1_1 VSS {cwire*wires}
Cw_merge1_2 merge1_2 VSS {cwire*wires}
Cw_merge1_3 merge1_3 VSS {cwire*wires}
Cw_merge2_1 merge2_1 VSS {cwire*wires}
Cw_merge2_2 merge2_2 VSS {cwire*wires}
Cw_merge2_3 merge2_3 VSS {cwire*wires}
Cw_merge3_1 merge3_1 VSS {cwire*wires}
Cw_merge3_2 merge3_2 VSS {cwire*wires}
Cw_merge3_3 merge3_3 VSS {cwire*wires}
Cw_merged merged VSS {cwire*wires}
Cw_buffered buffered VSS {cwire*wires}
Cw_out out VSS {cwire*wires}
.ends tx_mux4
