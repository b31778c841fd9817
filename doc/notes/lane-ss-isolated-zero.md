# Lane read of an isolated bit at ss

With the receive code centred on the mean of rising and falling data edges, the lane at ss (sign-off run of a clean clone, schematic) still reads 1 bit of 128 wrong, and 4 of 128 with wires doubled. The wrong bit at single wires is an isolated 0 between ones, bit 23 of the second burst. Its slicer input is at -81.5 mV at the sampling edge, but it has been rising since about 20 ps before the edge and crosses zero about 12 ps after it, so the StrongARM, which still integrates its input after the clock edge at ss, decides 1. The computed centre comes from the pilot's 1100 pattern, whose long runs give a wider eye than an isolated bit after the channel's loss. The receive phases are also unevenly spaced, alternating between about 110 and 146 ps (unequal loads on rx_div's outputs, review finding L1), so every other slicer samples off the centre.

The fix is not made yet. Equal phase loads on rx_div, and sampling edges placed by read training over PRBS7 on the model instead of a computation on the pilot, are the next attempt. Until then prbs_errors stands in signoff/pending at ss.
