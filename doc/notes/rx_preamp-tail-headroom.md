# rx_preamp tail starved at high input common mode

The first rx_preamp had an 8-fin slvt pair carrying 55 uA a side, which needs a source-gate voltage of 0.32 V. At 0.45 V input common mode the tail node rose to 0.674 V, the 24-fin lvt tail was left with 26 mV, its current fell to about a quarter, and an AC run at tt gave a preamplifier gain of 0.87 at 6 GHz. The pair was widened to 64 fins so that it runs near 0.2 V, and the tail became a 160-fin slvt device mirrored from a 32-fin diode. Both sit close to weak inversion, where 50 mV across the tail keeps most of its current. Bench receiver at tt now gives a preamplifier gain of 2.63 at 6 GHz with 0.45 V common mode.
