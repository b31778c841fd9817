# Gate training from the late end took misaligned words

Gate training placed the opening at the last passing point less one clk_q edge (2 UI). With the read gate closing on its count of strobe edges, bench logic's opening 4 UI late (`python3 bench/logic.py`, case gate_late) saw fewer than the burst's 18 edges, but its deadline fell after the DRAM's release, and the toggles on the released strobe completed its count. That point returned two counted words that were not the burst's, so a sweep could pass late openings and take its centre from them.

The late end of the passing run is therefore set by the release, which the logic does not control, and the early end by the deadline, which it does. train_seq now takes the first passing opening plus 2 UI, and a run must hold two points or more (rtl/train_seq.sv, GATE_SWEEP). Bench logic's gate cases (early, late, after the burst, short of its last edge) passed at commit 04ca931.
