# Model launch read one UI short at ss

The first bench model run at ss printed launch_ps = 4.18 against 93.3 ps at tt. The launch deck passed the strobe's 1010 nibble, so the pad toggled every UI and each pad edge was timed from the latest phase edge before it. At ss the path from the phase to the pad's mid-swing is longer than one UI, so each pad edge was timed from the next phase and the delay lost 125 ps. The deck now passes 1000, so the pad rises only after ph0 and falls only after ph1, and the measurement takes the latest ph0 or ph1 edge before each pad edge, which is unambiguous up to three UI. A test checks a delay of 140 ps.
