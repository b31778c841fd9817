# dunstrobe

dunstrobe is the DQ data slice of an LPDDR-class DRAM interface for an edge-inference SoC. It carries one DQ bit at 8 Gb/s with the byte's differential strobe, on ASAP7 FinFETs at 0.7 V, and serves a package-on-package route and a board trace to a discrete DRAM, chosen by register profile. The design is pre-layout: circuits are hand-written ngspice subcircuits on the kit's predictive models, and figures come from schematic simulations unless stated otherwise. Its driver impedance is calibrated against an off-chip 60 ohm resistor by a comparator whose offset is cancelled first.

## Block diagram

```
 write  word (logic) -> kit flops as ser8to4 -> tx_mux4 -> tx_pod ----------------------> DQ pad -> long channel -> DRAM
        framed 1010  -> kit flops as ser8to4 -> tx_mux4 -> dcdl -> split -> tx_pod x2 ---> DQS_t/DQS_c pads -> strobe channels -> DRAM
 read   DQ pad (tx_pod pull-down as termination) -> rx_preamp (vs vref_dac) -> rx_gain -> rx_slicer x4 -> q0..q3
        DQS pads -> rx_preamp -> rx_gain -> rx_squarer -> read gate -> dcdl -> rx_div -> rph0..rph3 (slicer clocks)
 cal    cal_dac (centred on VDDQ/2) and cal_comp, tx_pod replicas, ZQ 60 ohm off chip; cal_engine (SystemVerilog) closes the loop
```

The levels dq_slice, strobe_slice and cal_slice (analog/) instantiate the leaf blocks. Each leaf is one subcircuit file under analog/ with the reason for each device size beside it.

## Results

Every figure below comes from a schematic simulation in ngspice at the typical corner unless the row says otherwise. "Run" names the command that made it. The limits are the specification's, and signoff/pending lists every figure not yet met or not yet built.

| figure | limit | result | source | run |
|---|---|---|---|---|
| PRBS7 bit errors, write and read, long profile | 0 | 0 of 256 at tt; at ss write 0 of 128 and read 1 of 128 wrong | schematic | bench lane, tt and ss (`signoff sim signoff/dunstrobe.toml lane --corner X`) |
| bits compared, write plus read | 254 or more | 256 at tt | schematic | bench lane, tt |
| write eye height at the DRAM pad, long channel | 60 mV or more | 109.0 mV at tt, 91.1 mV at ss | schematic | bench lane, tt and ss (plot doc/plots/lane_write_eye_tt.png) |
| write eye width at the DRAM pad, long channel | 0.45 UI or more | 0.720 UI at tt, 0.599 UI at ss | schematic | bench lane, tt and ss |
| write energy, DQ path plus one eighth of the strobe | 1.2 pJ/bit or less | 0.368 pJ/bit at tt | schematic | bench lane, tt |
| read sampling margin, signed (reported) | none | 19.9 ps at tt, 13.2 ps at ss | schematic | bench lane, tt and ss |
| lane CPU time per compared bit | none | 2.7 s at tt, calibration and pilots included, on an otherwise idle machine | schematic | bench lane, tt |
| pull-up impedance after calibration | 54 to 66 ohm | 61.03 ohm at tt | schematic | bench cal, tt |
| pull-down impedance after calibration | 54 to 66 ohm | 61.34 ohm at tt | schematic | bench cal, tt |
| read termination, both profiles | 54 to 66 ohm | 61.34 ohm at tt | schematic | bench cal, tt |
| short-profile driver (reported against 108 to 132 ohm) | none | 118.24 ohm at tt | schematic | bench cal, tt |
| comparator residual after the null, at the ZQ pin | none | -1.38 mV at tt | schematic | bench cal, tt |
| receive phase error, wires 1 and 2 (reported) | none | 0.39 and 0.33 ps at tt, 0.50 and 0.73 ps at ss, 0.70 and 0.71 ps at ff | schematic | bench divider |
| delay line range, fine step, reversals | 187.5 ps, 3 ps, 0 | 466 ps, 0.99 ps, 0 at tt, wires 1 | schematic | python3 bench/dcdl.py --corner tt |
| driver code 63 at ss, pull-up and pull-down | 40 ohm or less | 38.6 and 37.4 ohm | schematic | python3 bench/driver.py --corner ss |

Corner results not in the table are in signoff/pending with their reason. At ss the read misses one isolated 0, whose eye at the slicer inputs closes about 12 ps after the computed sampling edge, while the receive phases are unevenly spaced. The calibration loop does not reach an operating point at ff, so bench cal and bench lane give no figure there yet. The real-number model, the mismatch run, the logic and its flow are not built. The lane proves no error rate: it compares 256 bits, and ngspice's devices are noiseless in a transient.

## Getting started

Two commands do all the set-up on a fresh machine. The first runs the whole lane at the typical corner (calibration on transistors, PRBS7 written and read back through pads and the long channel) and prints its figures. The second installs the Python packages and passes the tests.

```
make lane
make test
```

`make signoff` runs the project's sign-off, `signoff run signoff/dunstrobe.toml`, which CI runs whole on every landing. signoff is a tool that the project needs, installed on the machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending. `make cal`, `make dcdl` and `make divider` run one bench at one corner (CORNER=ss or ff selects another).

The project needs ngspice 45 with OSDI and XSPICE d_cosim, Icarus Verilog, the ASAP7 kit under $PDK_ROOT, GNU make and Python 3.11 with the packages in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest).

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | leaf blocks and the three slice levels, ngspice subcircuits |
| rtl/ | cal_engine, synthesisable SystemVerilog |
| bench/ | benches (lane, cal, dcdl, divider, driver, receiver, slicer), the DRAM model and the generated channel ladders |
| budget/ | link budget and channel generator (numpy, scikit-rf) |
| dunstrobe/ | Python measurement code used by the benches, with its tests under tests/ |
| doc/ | datasheet sections of each block, design review, design-failure notes and plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |

## Datasheet

The block sections are doc/driver.md, doc/dcdl.md, doc/receiver.md, doc/slicer.md, doc/divider.md, doc/calibration.md, doc/channels.md and doc/dram_model.md. doc/lane.md describes the lane bench. doc/design_review.rst keeps the review findings and the tests that cover them, and doc/notes/ holds one note for each design failure met, with its cause and fix.
