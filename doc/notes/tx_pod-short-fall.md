# Late falling edge on the short profile

The lane's short-profile write eye at ss was 163.5 mV and 0.49 UI on the transistors against the model's 237 mV and 0.68 UI. Against the model's far-pad voltage on the same bits, every transistor rising crossing came about 7 ps early and every falling crossing about 7 ps late, while the long profile's crossings matched the model's within 0.2 ps on average.

A deck of tx_pod alone at the codes nearest 120 ohm (din from a 15 ps tanh source, pad with 200 fF, channel_short and an open 200 fF at the far end) put the far-pad fall 7.2 ps behind the rise after runs of three or more bits at ss, 7.5 ps at tt and 8.1 ps at ff. At ss the pull-up legs' gates reached mid-swing 58.0 ps after din on a rising edge, but the pull-down legs' gates 66.9 ps after din on a falling edge, with a 13.2 ps gate edge against 11.7 ps. The falling edge turns its legs on through two PMOS stacks, the AOI22's data and drive devices and the NOR2 of each bit, where the rising edge uses NMOS stacks. With 60 ohm at the far end the pad starts to fall as soon as the pull-up releases, so the long profile hides the late pull-down. The unterminated short route waits for it.

The fix widens the AOI22's data and drive PMOS from 20 to 32 fins and each NOR2's PMOS stack from 4 to 6 fins a unit leg. The same deck then gives a fall less rise of -0.7, 2.0 and 3.7 ps on the short profile at ss, tt and ff, and -0.9, 0.3 and 1.1 ps on the long profile (channel_long with 60 ohm, was 2.4, 2.8 and 3.1). Wider stacks at 36 fins overshoot to -2.2 ps at ss. The deck was a scratch deck run outside the benches. The lane's short eye after the fix is in the model's datasheet.
