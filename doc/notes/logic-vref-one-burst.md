# Read VREF edges moved from one training to the next

In bench logic on the model at tt (typical tables), the read VREF edges of the same DQs came out at 10 and 24, then 8 and 25 in a second training with nothing changed, and with chain offsets DQs 2, 3 and 4 landed 1.9, 1.7 and 1.6 codes from their nominal code plus offset (the check allows 1.5). Each VREF step was judged on one 16-bit burst of the DRAM's running pattern, whose worst intersymbol interference differs from burst to burst.

Each VREF step now passes a DQ only if four bursts pass. The edges repeat to within one code between trainings, and every DQ lands within 1.5 codes of its nominal code plus its offset.
