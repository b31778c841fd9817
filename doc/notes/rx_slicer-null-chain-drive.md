# Slicer null corrupted by the receive chain

With the short switches closed, rx_preamp and rx_gain kept driving the slicer inputs. A DC run at tt left 10.7 mV across the shorted inputs with the pad at 0 V or 0.42 V, and 8.1 mV with the pad 30 mV below VREF. The null would trim that drive as slicer offset, which alone breaks the specification's limit of 8 mV on the trimmed offset. Switching rx_gain's tail off instead is no cure. Its diode loads then carry only leakage, the shorted inputs rise to about 0.57 V at ss, against 0.41 V at the balanced operating point, and the trim step there is 2.2 times larger, so the null leaves about half of the raw offset.

rx_preamp now takes the short input. While short is high, a series switch opens its tail mirror, a PMOS holds the tail's gate at VDD and an NMOS holds the tail node at VSS. Both preamplifier outputs then rest at VSS through their load resistors whatever the pad does, and rx_gain stays on at its operating point, so the slicers see only rx_gain's own offset across their switches. In dq_read the short net drives rx_preamp and the four slicers. strobe_read ties it low.

Bench receiver (`python3 bench/receiver.py --corner ss`) gives -0.19 mV across the shorted inputs with the pad low and 0.001 mV with the pad high, with four clocked slicers on the chain, and rx_gain's output common mode in the null is 8.6 mV above its balanced operating point.
