# Short-profile launch edge with low passives

Bench driver at the crossed corner ss_passives_low (ss devices with rscale and cscale at 0.85) gave a short-profile launch edge of 22.1 ps at the pull-up and pull-down codes nearest 120 ohm (17 and 17), against the tx_pod budget of 20 ps, and a pad duty error of 10.1 ps. At ss the same figures are 19.7 ps and 6.1 ps at code 20 (`python3 bench/driver.py --corner ss_passives_low`, schematic, wires 1).

With the legs' series resistors at 0.85 of their value, fewer legs make 120 ohm, so each leg's FinFET carries a larger share of its impedance. The FinFET starts an edge in saturation, so its current at the start of the edge falls further below the calibrated conductance. This cause is inferred from the codes and was not isolated by a separate run.

The next attempt is a larger resistor share in each leg, which makes the leg more linear at every corner at the cost of wider FinFETs, checked at ss, ss_passives_low and ff for code 63 at 40 ohm or less and 240 ohm reachable. The budget is judged at ss, where it is met by 0.3 ps.
