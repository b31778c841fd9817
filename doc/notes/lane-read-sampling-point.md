# Lane read sampling point

In the sign-off run of the first lane the lane read back 4 bits wrong at tt and 14 at ss, with every write bit right. The receive delay code is computed from the pilot read, and the data delay to the slicers was taken from the first rising data edge only. The pilot runs at its own VREF (0.21 V at tt), and the read then moves VREF to the middle of the read levels (0.17 V). At the higher VREF a rising edge crosses late, so the divider edges landed about 21 ps after the eye centre. In the tt read the smallest distance from a sampling edge to the following data crossing was 11 ps, against 56 ps to the preceding one.

The data delay is now the mean of the pilot's first rising edge and the falling edge after it (dunstrobe.lane.data_delay), which cancels the VREF shift. With it the lane at tt (`signoff sim signoff/dunstrobe.toml lane --corner tt`, schematic) computed receive code 72 instead of 91 and read back 128 of 128 bits right, with a read margin of 19.9 ps.

The read margin printed with the 4 errors was 2.96 ps, because it was the distance to the nearest crossing whatever side the sample lay on. It is now signed: a sample taken where the slicer input has the wrong sign for the bit sent counts as negative margin.
