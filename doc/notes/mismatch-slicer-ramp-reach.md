# Slicer test current short of the trim range at ff

Bench mismatch finds each slicer's threshold by a differential test current ramped into the shorted slicer inputs, and reads the differential that the current makes there. With a fixed ramp of 150 uA either way over 32 nibbles, the nominal trim run at ff reached only 37 to 40 mV either side, where codes 0 and 31 put the thresholds at about 54 mV down and 51 mV up, so two slicers never changed their decision and the bench stopped. The shorted inputs' transimpedance is about 0.25 kohm at ff and 0.42 kohm at tt, because the short switches and rx_gain's loads conduct more at ff.

The nominal trim run now ramps 300 uA either way over 64 nibbles and measures the transimpedance over the middle half of its ramp. Each seed's residual ramp is set from it in volts, 12 mV either side of the shorted inputs' own differential, so every corner resolves a threshold to the same fraction of a millivolt. A threshold outside that span, which only a slicer left far from its null would have, is found again on a ramp of 70 mV either side.
