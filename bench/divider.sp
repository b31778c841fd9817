divider bench
.include corner.spice
.include cells.spice
.include divider_stimulus.spice
.include slicer_clock_load.sp

Vsupply VDD 0 {vdd}
Xclock 0 VDD clock_source clk INVx2_ASAP7_75t_R
Xreset 0 VDD reset_source rstb INVx1_ASAP7_75t_R
Xdivider VDD 0 clk rstb rph0 rph1 rph2 rph3 rclk rx_div

* slicer inputs
Vinput_high input_high_source 0 0.45
Vinput_low input_low_source 0 0.41
Rinput_high input_high_source input_high 1.5k
Rinput_low input_low_source input_low 1.5k

* eight slicers on each phase
* One DQ's slicer is real, at mid trim, and the other seven DQs' slicers are the clock-pin replica. rx_div's own wire load on each phase is the route to the real slicer.
Xslicer0 VDD 0 input_high input_low rph0 0 0 0 0 0 VDD decision0 decision_bar0 rx_slicer
Xslicer1 VDD 0 input_high input_low rph1 0 0 0 0 0 VDD decision1 decision_bar1 rx_slicer
Xslicer2 VDD 0 input_high input_low rph2 0 0 0 0 0 VDD decision2 decision_bar2 rx_slicer
Xslicer3 VDD 0 input_high input_low rph3 0 0 0 0 0 VDD decision3 decision_bar3 rx_slicer
Xothers0 VDD 0 rph0 slicer_clock_load
Xothers1 VDD 0 rph1 slicer_clock_load
Xothers2 VDD 0 rph2 slicer_clock_load
Xothers3 VDD 0 rph3 slicer_clock_load

* des4to8 clock input
* Two DFFHQNx1 clock pins stand for the root of des4to8's clock tree, a kit buffer of about one flop clock pin, and one more pin for a tree split in two.
Xcapture_first 0 VDD rclk 0 capture_first DFFHQNx1_ASAP7_75t_R
Xcapture_second 0 VDD rclk 0 capture_second DFFHQNx1_ASAP7_75t_R
Crclk_route rclk 0 {2*cwire*wires}

* The run starts from 0 V with uic, and reset must bring the divider up from power-on.
.control
tran 1p $&stop_time 0 1p uic
wrdata divider.data v(clk) v(rstb) v(rph0) v(rph1) v(rph2) v(rph3) v(rclk)
echo dunstrobe_run_complete
.endc
.end
