# Short profile failed read training on the model

Training the short profile on the model at tt (typical tables, +channel=short, model/ctrl_harness.sv) passed calibration, slicer nulls and the read gate (4 words and 4 UI) and found a read eye at shift 0 from receive code 204 to 316. It then set the read fail flag (FAIL 0x20) in the VREF walk, and the host's reads afterwards gave 1192 wrong bits of 8192 because the receive delay had stayed at code 0.

A trace of the walk showed the cause. Every DQ passed from its start at code 20 up to code 35 and failed at 36, and kept passing down to code 0, where the rule for a clipped eye stopped the step. The short channel's read low rests at 0 V, the ground of the controller's pull-down termination, below vref_dac's lowest code at 10 % of VDDQ. The strobe's lead over the data at delay code 0 played no part, since the eye at shift 0 was found and held.

Read training now takes code 0 as the low edge of a DQ that still passes there, and centres that DQ's VREF between code 0 and its high edge. The step still fails when such a DQ's high edge lies below code 10, and whenever a DQ passes at code 63. The reasoning is in the logic datasheet under read VREF. With this change the short profile trains at tt with no fail flag (rx_delay 260, read VREF 17 on every DQ, tx_delay 146) and the host's reads give 0 wrong bits of 8192.
