# The short profile's DRAM VREF walk clipped at ss on a linear step

With write VREF training in train_seq and the SystemVerilog model's short profile still a linear step scaled by the settled high level, the logic failed the short profile's write step at ss (FAIL_WRITE, 0x40, codes kept; `logic(tables, "short", folder)` of bench/model.py on the tables of `python3 bench/model.py --corner ss`). Every DQ still passed at DRAM VREF code 63, 511 mV, so the walk found the eye clipped at the top of the mode register's range and failed as it must. The linear step lets the ones rise to the driver's settled level within a UI, where the real driver, current-limited on an unterminated route, leaves the lowest one near code 59 to 61 in the Python model's pad integration.

The fix was in the model, not the walk: the SystemVerilog model now integrates the short pad against the driver's I-V table as the Python model does (model/short_pad.sv). The short profile then trained at ss with the DRAM's VREF at code 39 and edges 21 to 58 (sign-off run at 5f56aa9). The top edge leaves 5 codes below code 63.
