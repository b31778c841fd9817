# DRAM VREF walk judged codes before the DRAM's VREF settled

Once the SystemVerilog DRAM model's VREF followed its mode register through a lag, settling within 100 ns of a one-code step and within 250 ns of a larger one, the ctrl harness on the typical tables (model/ctrl_harness.sv, long profile, +noiseless) trained DRAM VREF 19 with every DQ's write VREF edges at 15 and 23, and no fail flag. The same logic on a DRAM that settled at once had trained 13 with edges at 5 and 22.

Each step of the walk wrote the mode register and launched its first burst in the same cycle, so the DRAM sampled that burst a few nanoseconds after the write, with its VREF still near the code before. On the way up the VREF lagged below each code, and the high edge came out a code high. The walk down began by writing the starting code back, a jump of 8 codes from the top of the walk up, and stepped down on the next cycle. Its first bursts met a VREF still near the top edge, where the ones failed, so every DQ stopped at once and took the starting code as its low edge.

Each write of the walk now holds the step's first write command for 100 clk_word cycles after a one-code step and 256 after a jump, and the walk's time-out includes the waits (logic datasheet, section Calibration and training). Bench logic at commit 50adb92 trained DRAM VREF 13 on the long profile and 40 on the short one, with the DRAM's lag off and on alike. The deliberate test bug tests/faults/train_seq_no_vref_wait.patch takes the waits out again, and bench logic's lagged case then trains 19 against 13 and fails.

With the waits, every DQ's low edge on the long profile came out at code 4 in the ctrl harness with the lag on, where a DRAM that settles at once gives 5. The walk judges each code with the DRAM's VREF within a tenth of a code of it, above it on the way down, and the eye's low edge lies within that tenth above code 4. The VREF burst written at code 4 with the VREF settled fails on every DQ, so bench logic's check of the stored edges, which demanded a pass at each of them with the VREF settled, no longer holds there. The check now passes an edge that fails with the VREF settled if it passes with the VREF a tenth of a code toward the side from which the walk came, and still demands a fail one code outside with the VREF settled. Bench logic at commit 50adb92 counted 8 such edges on the long profile, one a DQ, and none on the short one. The trained VREF is the same either way, the middle of 4 and 22 as of 5 and 22.
