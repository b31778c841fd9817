# rx_bias outputs short of their ratio at ss

The first rx_bias was a single 4-fin lvt PMOS diode with one 4-fin PMOS output for each amplifier. rx_gain's reference diode then had 2 fins and sat at 0.41 V at ss against 0.30 V for rx_preamp's 8-fin diode, so its mirror device had 0.12 V less across it than the reference diode. A DC run at ss gave 18.3 uA into rx_gain (8.4 % low) and 20.0 uA into rx_preamp. Output resistance at the kit's only channel length, 20 nm, cannot absorb that difference.

rx_gain's reference diode now has 8 fins like rx_preamp's, with its mirror and tail scaled to keep their ratios, and every rx_bias device is a stack of two 8-fin lvt PMOS devices. The same run then gives 19.7 to 20.6 uA from tt to ff and over the crossed corners, and bench receiver prints each of the 18 outputs.
