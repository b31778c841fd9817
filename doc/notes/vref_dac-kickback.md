# vref_dac kickback from the read data

The first vref_dac had 100 fF on its output behind a six-level tree of 2-fin transmission gates. In bench vref at tt, with the receive chain of this landing, it carried 6.24 mV peak to peak with PRBS7 on the pad, correlated 0.96 with the pad, against the 2 mV budget. It settled within 1 LSB 8.2 ns after a step from code 20 to 60, a time constant near 2 ns. With the earlier, narrower rx_preamp pair the same DAC carried 4.45 mV.

The data reaches VREF through rx_preamp. Its input pair shares a tail node, which follows the pad through the pad-side device, and the VREF-side device couples that node and its own drain onto VREF through its gate capacitance, so a wider pair kicks harder. Each pad transition moves VREF by a step that then decays through the DAC's output resistance. The tree is tens of UI slow, so only the capacitor on VREF divides the step down. Raising the capacitor alone would have slowed the settling at ss past 20 ns, so the tree was widened as well.

A first fix of 450 fF behind 16-fin gates, run while rx_preamp was being widened, gave 0.98 mV at tt, 0.81 mV at ss and 1.23 mV at ff, settling in 12.1 ns at ss, but 2.11 mV at the crossed corner ff_hot_low (ff devices at 100 C and 0.665 V, with the ff corner's 0.85 cscale). The capacitor is now 650 fF and every tree gate 32 fins, with the decoder's inverters raised to 8 and 12 fins to drive the wider gates. Every figure in the datasheet section of vref_dac comes from this design and the widened rx_preamp.
