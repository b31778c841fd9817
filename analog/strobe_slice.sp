.subckt strobe_write VDDTX VSS s0 s1 s2 s3 ph0 ph1 ph2 ph3
+ tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 tf3 serial strobe_t strobe_c
.param fin_area=1.08e-15 fin_perimeter=8e-8
xmux VDDTX VSS s0 s1 s2 s3 ph0 ph1 ph2 ph3 serial tx_mux4
xtxdl VDDTX VSS serial VSS VSS tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 tf3 delayed dcdl

* true and complement split
* Both legs end in the same inverter into the same tx_pod input, so each driver sees the same edge in each direction.
Nsplit_n1 split_a delayed VSS VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: first of two inversions on the true leg
Nsplit_p1 split_a delayed VDDTX VDDTX pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: equal rise and fall with the n device
Nsplit_n2 strobe_t split_a VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: drives the tx_pod pre-driver input
Nsplit_p2 strobe_t split_a VDDTX VDDTX pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: as the n device
Nsplit_n4 delayed VDDTX split_b VSS nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: always-on pass gate stands in for the true leg's first inverter
Nsplit_p4 delayed VSS split_b VDDTX pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 fins: the first inverter's devices, so the pass gate's rise and fall track the inverter's
Nsplit_n3 strobe_c split_b VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: the true leg's output inverter
Nsplit_p3 strobe_c split_b VDDTX VDDTX pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: as the n device
Cw_split_a split_a VSS {cwire*wires}
Cw_split_b split_b VSS {cwire*wires}
Cw_strobe_t strobe_t VSS {cwire*wires}
Cw_strobe_c strobe_c VSS {cwire*wires}
.ends strobe_write

.subckt strobe_drive VDDTX VSS strobe_t strobe_c en odt
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dqs_t dqs_c
xpodt VDDTX VSS strobe_t en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dqs_t tx_pod
xpodc VDDTX VSS strobe_c en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dqs_c tx_pod
.ends strobe_drive

.subckt strobe_read VDDRX VSS dqs_t dqs_c ibias_pre ibias_gain gate loop alt
+ rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2 rf3 rstb rph0 rph1 rph2 rph3 rclk
.param fin_area=1.08e-15 fin_perimeter=8e-8
xpre VDDRX VSS dqs_t dqs_c ibias_pre VSS prep pren rx_preamp
xgain VDDRX VSS prep pren ibias_gain gainp gainn rx_gain
xsquare VDDRX VSS gainp gainn squared rx_squarer

* read gate
Ngate_n1 gated squared gate_mid VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: passes the squared strobe and blocks it with gate low, a stacked fall as fast as the rise
Ngate_n2 gate_mid gate VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: stacked enable, as the input device
Ngate_p1 gated squared VDDRX VDDRX pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3 fins: rise matched to the 4-fin stack's fall
Ngate_p2 gated gate VDDRX VDDRX pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 fin: holds the output high while the gate is closed
Ngate_n3 passed gated VSS VSS nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 fins: restores the strobe's sense, so the line's input rests low while the gate is closed and in the static preamble
Ngate_p3 passed gated VDDRX VDDRX pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 fins: rise as fast as the fall into the delay line's select gate
Cw_gated gated VSS {cwire*wires}
Cw_gate_mid gate_mid VSS {cwire*wires}
Cw_passed passed VSS {cwire*wires}
xrxdl VDDRX VSS passed alt loop rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2 rf3 rxclk dcdl
xdiv VDDRX VSS rxclk rstb rph0 rph1 rph2 rph3 rclk rx_div
.ends strobe_read

.subckt strobe_slice VDDTX VDDRX VSS s0 s1 s2 s3 ph0 ph1 ph2 ph3
+ tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 tf3 en odt
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dqs_t dqs_c
+ ibias_pre ibias_gain gate loop rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2 rf3
+ rstb rph0 rph1 rph2 rph3 rclk
xwrite VDDTX VSS s0 s1 s2 s3 ph0 ph1 ph2 ph3 tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 tf3 serial strobe_t strobe_c strobe_write
xdrive VDDTX VSS strobe_t strobe_c en odt pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dqs_t dqs_c strobe_drive
xread VDDRX VSS dqs_t dqs_c ibias_pre ibias_gain gate loop serial rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2 rf3
+ rstb rph0 rph1 rph2 rph3 rclk strobe_read
.ends strobe_slice
