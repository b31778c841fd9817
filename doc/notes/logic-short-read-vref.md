# Short profile fails read training on the model

Training the short profile on the model at tt (typical tables, +channel=short) passes calibration, slicer nulls and the read gate (4 words and 4 UI) and finds a read eye at shift 0 from receive code 208 to 316, then fails the read step (FAIL 0x20). On the short channel the read low is 0 V at the pad, below vref_dac's lowest code (10 % of VDDQ, 70 mV), so every DQ still passes at code 0 and its low VREF edge is clipped, which fails the step as the architecture requires.

This is not fixed. vref_dac reaching below 10 % of VDDQ, or a read low above it on the short profile, would give the step a low edge. Bench logic trains the long profile only and checks the short profile's codes.
