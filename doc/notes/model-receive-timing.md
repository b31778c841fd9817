# Receive timing taken from the datasheets put the model's sampling late

Until this landing the model took its receive data delay from bench receiver's datasheet (88 ps at tt) and applied it as a pure delay after the chain's pole, took the strobe's receive path as a stated 140 ps with no phase error, and took the strobe's launch equal to the DQ's.

bench/model_read.sp now runs the DQ and strobe receive paths from a DRAM read burst through the long channel, as the lane's read deck does. At tt with single wires, on strobe_read with the inverter that restores the strobe's sense, it gives these figures.

| figure | stated before | measured |
|---|---|---|
| controller pad crossing VREF to slicer-input zero crossing | 88 ps plus the pole's delay, about 115 ps | 43.6 ps |
| delay beyond the chain's pole (receive_delay_ps) | 88 ps | 8.7 ps |
| strobe crossing at the pads to its phase edge, less the delay line at code 0 (strobe_receive_ps) | 140 ps | 136.2 ps |
| phase errors, rph0 to rph3 | 0 | 2.7, -2.7, 2.7, -2.7 ps |
| strobe launch less the delay line at code 0 (strobe_launch_ps) | 94.4 ps, the DQ's | 104.7 ps |

The datasheet's 88 ps runs from the input step's start to a decision, not from the pad's crossing of VREF to the slicer input's zero crossing, so the model sampled each read bit about 70 ps later in its eye than the transistors would at the same receive delay code. The strobe's phase errors alternate because rph0 and rph2 follow rising edges of the delay line's output and rph1 and rph3 falling ones, so the strobe chain's duty error splits evenly between them.

The model now takes all five figures from bench model's decks at the corner.
