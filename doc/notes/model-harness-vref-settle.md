# Model harness wrote before the DRAM's VREF settled

After the DRAM model's VREF began to lag its mode register, the model harness (model/harness.sv, `python3 -m pytest tests/test_model_sv.py`) gave 27 wrong bits of 1024 on the long profile at the codes that the logic trained, where it had given none. The harness wrote the DRAM VREF mode register, a jump from the model's reset code 30 to the trained 13, and wrote its first burst on the next cycles, while the VREF was still far above the trained level.

The harness now waits 250 ns after the mode-register write, the DRAM's settling time for a step of any size, as the logic does after its own mode-register writes. The test then passed with no wrong bit on either profile.
