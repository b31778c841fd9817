# rx_gain NMOS pair starved by the preamplifier's low output

The first rx_gain took the preamplifier's outputs straight onto an slvt NMOS pair with a mirrored tail. Those outputs sat at 0.14 to 0.22 V, so the tail had 6 to 35 mV across it at tt. Bench receiver at tt measured 42 uA in rx_gain against the 80 uA designed, and at 0.45 V input common mode the chain bandwidth fell to 1.96 GHz. Raising the preamplifier's output common mode was not possible, because its pair then leaves saturation at 0.1 V input common mode. PMOS source followers with 30 uA each were added ahead of the pair to lift its inputs by about 0.3 V, which leaves 0.18 V or more across the tail, and bench receiver now gives a chain gain of 4.87 or more at 4 GHz at tt, ss and ff.
