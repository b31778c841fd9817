# Bench logic's DRAM VREF edge checks failed on the noisy model

Once the SystemVerilog model carried noise and jitter from a fixed seed, bench logic (`python3 bench/logic.py` at commit 3140d5b) failed 15 of 2745 checks, every one a host check of a DQ's DRAM VREF edge. The check writes the VREF burst at each DQ's stored low and high edge and one code outside them, and demands a pass exactly at the edges and a fail outside. With noise the walk's last passing code and the host's later decision at the same code are separate draws, so a code within a fraction of a millivolt of the eye's edge can pass in one and fail in the other.

The check is exact because it tests the logic's bookkeeping, not the eye. Bench logic now runs the model with +noiseless, as its datasheet already states, and passed all 2745 checks at commit 04ca931. The noise stays on in bench model's training, where the model's rows are judged.
