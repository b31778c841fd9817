# rx_preamp gain lost at 0.1 V input common mode at ss

With 2.6 kohm loads the preamplifier's output sat at 0.18 V at ss, 106 mV under the pair's sources at 0.1 V input common mode. At 100 C that is short of saturation, and bench receiver at ss gave a preamplifier gain of 1.69 at 6 GHz and a chain gain of 3.8 at 4 GHz. Smaller resistors alone would have taken the 0.45 V end, then at 2.12, under 2. Each output now sinks 20 uA of its 50 uA in an NMOS bleed mirrored from ibias, so 3.3 kohm resistors hold the output common mode at 0.13 to 0.16 V while the gain rises. Bench receiver at ss then gave a preamplifier gain of 2.07 at 6 GHz at 0.1 V and 2.21 at 0.45 V.
