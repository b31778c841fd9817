.subckt cal_slice VDD VSS clk up down k0 k1 k2 k3 k4 k5
+ trial0 trial1 trial2 trial3 trial4 trial5 pu0 pu1 pu2 pu3 pu4 pu5 zq q
.param fin_area=1.08e-15 fin_perimeter=8e-8

* reference and offset dac
Xdac VDD VSS k0 k1 k2 k3 k4 k5 dac ref cal_dac

* pull-up replica into zq
Xreplica_zq VDD VSS up trial0 trial1 trial2 trial3 trial4 trial5 VDD VDD VDD VDD VDD VDD VDD zq tx_replica

* pull-up and pull-down replicas
Xreplica_upper VDD VSS down pu0 pu1 pu2 pu3 pu4 pu5 VDD VDD VDD VDD VDD VDD VDD middle tx_replica
Xreplica_lower VDD VSS VSS VSS VSS VSS VSS VSS VSS down_bar trial0_bar trial1_bar trial2_bar trial3_bar trial4_bar trial5_bar middle tx_replica

* lower replica code, low active
Ntrial0_inv_n trial0_bar trial0 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial0_inv_p trial0_bar trial0 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial1_inv_n trial1_bar trial1 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial1_inv_p trial1_bar trial1 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial2_inv_n trial2_bar trial2 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial2_inv_p trial2_bar trial2 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial3_inv_n trial3_bar trial3 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial3_inv_p trial3_bar trial3 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial4_inv_n trial4_bar trial4 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial4_inv_p trial4_bar trial4 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial5_inv_n trial5_bar trial5 VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load
Ntrial5_inv_p trial5_bar trial5 VDD VDD pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: as tx_pod's code inverter, into the same code gate load

* reference select
* The reference switch closes whenever neither phase selects the input, so inp never
* rests on leakage in null, idle or reset.
Nreference_up_n reference_select up VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static select
Nreference_down_n reference_select down VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static select
Nreference_up_p reference_stack up VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: series pair, settles within a tenth of a clock period
Nreference_down_p reference_select down reference_stack VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: series pair, settles within a tenth of a clock period
Nreference_inv_n reference_bar reference_select VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static select
Nreference_inv_p reference_bar reference_select VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: static select

* phase select inverters
Nup_inv_n up_bar up VSS VSS nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: static select
Nup_inv_p up_bar up VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: static select
Ndown_inv_n down_bar down VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: also turns on the lower replica's pull-down source, within an eighth of a clock period at ss
Ndown_inv_p down_bar down VDD VDD pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: static select

* comparator input selection
Nselect_reference_n ref reference_select inp VSS nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: a few kilohm into the comparator input at mid-rail
Nselect_reference_p ref reference_bar inp VDD pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: matched to the NMOS at mid-rail
Nselect_up_n zq up inp VSS nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: a few kilohm into the comparator input at mid-rail
Nselect_up_p zq up_bar inp VDD pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: matched to the NMOS at mid-rail
Nselect_down_n middle down inp VSS nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: a few kilohm into the comparator input at mid-rail
Nselect_down_p middle down_bar inp VDD pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: matched to the NMOS at mid-rail

* comparator
Xcomparator VDD VSS inp dac clk q cal_comp

* wire load
Cw_dac dac VSS {cwire*wires}
Cw_ref ref VSS {cwire*wires}
Cw_middle middle VSS {cwire*wires}
Cw_inp inp VSS {cwire*wires}
Cw_reference_select reference_select VSS {cwire*wires}
Cw_reference_stack reference_stack VSS {cwire*wires}
Cw_reference_bar reference_bar VSS {cwire*wires}
Cw_up_bar up_bar VSS {cwire*wires}
Cw_down_bar down_bar VSS {cwire*wires}
Cw_trial0_bar trial0_bar VSS {cwire*wires}
Cw_trial1_bar trial1_bar VSS {cwire*wires}
Cw_trial2_bar trial2_bar VSS {cwire*wires}
Cw_trial3_bar trial3_bar VSS {cwire*wires}
Cw_trial4_bar trial4_bar VSS {cwire*wires}
Cw_trial5_bar trial5_bar VSS {cwire*wires}
.ends cal_slice
