# rx_squarer duty error at ss and 0 C

Bench receiver at ss_cold (ss devices at 0 C, 0.665 V) gives a duty error of -3.38 ps at rx_squarer's output, against 0.43 ps at rx_gain's differential output, so rx_squarer makes the error. At ss (100 C) it is -1.83 ps and at ff_hot_low 2.81 ps, so the error swings with temperature by about 1.5 ps and with the process by about 3 ps. The output inverter's six NMOS fins against four PMOS fins centre its trip on the amplifier's edges at tt and 100 C, and the ratio of NMOS to PMOS strength moves with both. The specification's limit of 3 ps is held at ss, where it is met, so this is a miss at a crossed corner only. The next attempt is a second inverter stage after a balanced first one, so that the trip of each stage follows the other.
