# The strobe's first preamble edge makes no phase

bench/model_read.sp shows at tt that the strobe crossing at the pads that is aligned with a read burst's first bit makes rph1. The receive path from the strobe pads to rx_div inverts, so a rising crossing at the pads is a falling edge of rx_div's clock. rx_div starts on the first rising clock edge after its reset is released (see the divider datasheet, Reset), so the preamble's rising crossing makes no phase, its falling crossing makes rph0, and the first bit's crossing makes rph1.

The SystemVerilog model counted every gated edge from the first, so it gave rph0 on the preamble's rising crossing and rph2 on the first bit's, one phase earlier than the transistors. The Python model took the first bit's crossing as rph0's.

The model now reads the measured phase as first_bit_phase from blocks.txt. When it is 1, the SystemVerilog divider ignores a rising crossing as its first edge, and the Python model assigns phase (n + 1) mod 4 to bit n's crossing and lets a read sample at most 1 UI late instead of 2. When it is 2, the divider starts on the first edge and a read may sample up to 2 UI late. With first_bit_phase 1, dunstrobe_ctrl on the model (rtl/ as it stood at the first runs) failed read-gate training (FAIL 0x10) on both profiles at tt, ss and ff, because des4to8 then receives only 12 decisions a burst (see the logic's note on the divider's first edge), and bench model returned the codes of its own sequence.

The fix belongs to the strobe receive path. strobe_read has since gained an inverter between the read gate and the receive delay line, which restores the strobe's sense, and bench model at ff on that schematic measured first_bit_phase 2, after which the logic trained both profiles on the model with no fail flag.

At ss the same start costs the read most of its window. With read VREF at code 20 on the long profile, the model's read passes at receive codes 0 to 13 with a 1 UI slip and at codes 56 to 107 with a 2 UI slip, which needs the preamble's rising crossing. At tt the 1 UI window is codes 1 to 77 and at ff 40 to 144. The ss window is cut by code 0, so its middle (code 6) samples late in the eye, with the strobe path at code 0 already 238 ps long (strobe_receive_ps 165.1 ps and the delay line's 72.9 ps). A divider that starts on the preamble's first crossing lets the ss read take the 2 UI window, and with strobe_read's inverter the logic trained the long profile's rx_delay at 80 at ss.
