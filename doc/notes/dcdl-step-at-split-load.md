# Delay line's largest step at the split's load

The delay line datasheet said that every corner meets the stretch row on the largest step between successive codes, 3 ps, with 1.87 ps at ss. Bench dcdl loads the line with 1 fF and a kit INVx2, while strobe_write loads it with the split, whose two legs drive both tx_pod inputs. A strobe_write deck run outside the benches, with the split replaced by bench dcdl's load, gave bench dcdl's steps at the same codes, so the load sets the difference.

Bench strobe on the schematic at ss at commit 7dbac78, with tx_delay codes 127, 128, 255 and 256, gives a rise-delay step from the mux output to the line's output of 3.47 ps across both boundaries, over the stretch row's 3 ps. The figures are the means of the last 16 rising edges of each run, read from the waves the bench writes.

The cause was a result stated without its load. The fix is in the datasheet alone. The Results section now says that its tables are at bench dcdl's load and that the slice's load fails the stretch row at ss. The stretch row gates nothing, and the range, the fine step and the reversals are not run at the slice's load, which signoff/pending keeps open as dcdl_slice_load.
