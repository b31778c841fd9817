# rx_slicer threshold that remembered the last decision

The first rx_slicer fed its latch nodes straight into a NAND set-reset latch. A slow ramp of the input differential at tt and 0.4 V common mode switched the output at +1.5 mV going up and at -1.5 mV going down, a hysteresis of about 3 mV. The NAND input devices saw a source node that was either held at VSS or floating near VDD less a threshold, depending on the stored state, so the load on each latch node changed with the previous decision. An inverter now buffers each latch node, and a NOR set-reset latch takes the buffered set and reset. Each buffer output starts every evaluation low, so its load is the same whatever was stored, and the same up and down ramp then switched between -1 and 0 mV in both directions.
