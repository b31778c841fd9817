# Lane read sampling point

In the sign-off run of this landing the lane read back 4 bits wrong at tt and 14 at ss, with every write bit right. The receive delay code is computed from the pilot read, and the data delay to the slicers was taken from the first rising data edge only. The pilot runs at its own VREF (0.21 V at tt), and the read then moves VREF to the middle of the read levels (0.17 V). At the higher VREF a rising edge crosses late, so the divider edges landed about 21 ps after the eye centre. In the tt read the smallest distance from a sampling edge to the following data crossing was 11 ps, against 56 ps to the preceding one.

The fix is to take the data delay as the mean over the pilot's rising and falling edges, which cancels the VREF shift. Applied offline to the same run's pilot waveforms it moves the sampling edges 20.6 ps earlier (receive code 68 instead of 91), which matches the 22.5 ps that centres them in the tt read. It is not in this landing, because a rerun of the read with the new code could not be finished and checked in the session, so prbs_errors_tt stands in signoff/pending.
