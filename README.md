# dunstrobe

dunstrobe is the DQ data slice of an LPDDR-class DRAM interface for an edge-inference SoC. It carries one DQ bit at 8 Gb/s with the byte's differential strobe, on ASAP7 FinFETs at 0.7 V, and serves a package-on-package route and a board trace to a discrete DRAM, chosen by register profile. The design is pre-layout: circuits are hand-written ngspice subcircuits on the kit's predictive models, and figures come from schematic simulations unless stated otherwise. Its driver impedance is calibrated against an off-chip 60 ohm resistor by a comparator whose offset is cancelled first.

## Block diagram

```
 write  word (logic) -> kit flops as ser8to4 -> tx_mux4 -> tx_pod ----------------------> DQ pad -> long channel -> DRAM
        framed 1010  -> kit flops as ser8to4 -> tx_mux4 -> dcdl -> split -> tx_pod x2 ---> DQS_t/DQS_c pads -> strobe channels -> DRAM
 read   DQ pad (tx_pod pull-down as termination) -> rx_preamp (vs vref_dac) -> rx_gain -> rx_slicer x4 -> q0..q3
        DQS pads -> rx_preamp -> rx_gain -> rx_squarer -> read gate -> dcdl -> rx_div -> rph0..rph3 (slicer clocks)
 cal    cal_dac (centred on VDDQ/2) and cal_comp, tx_replica (the driver's legs) x3, ZQ 60 ohm off chip; cal_engine (SystemVerilog) closes the loop
```

The levels dq_slice, strobe_slice and cal_slice (analog/) instantiate the leaf blocks. Each leaf is one subcircuit file under analog/ with the reason for each device size beside it.

## Results

Every figure below comes from a simulation in ngspice of the schematic, or from the model on block figures measured on the schematic where the source says so. "Run" names the command that made it. The limits are the specification's, and signoff/pending lists every figure not yet met or not yet built.

| figure | limit | tt | ss | ff | source | run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, write and read, long profile | 0 | 0 of 256 | 0 of 256 | 0 of 256 | schematic | bench lane |
| write eye height at the DRAM pad, long channel, at the trained DRAM VREF | 60 mV or more | 107.0 mV | 104.1 mV | 113.4 mV | schematic | bench lane |
| write eye width at the DRAM pad, long channel | 0.45 UI or more | 0.733 UI | 0.732 UI | 0.739 UI | schematic | bench lane |
| PRBS7 bit errors and write eye, wires doubled | 0, 60 mV, 0.45 UI | 0 of 256, 108.3 mV, 0.740 UI | 0 of 256, 103.5 mV, 0.731 UI | 0 of 256, 112.2 mV, 0.750 UI | schematic | bench lane --wires 2 |
| write energy, DQ path plus one eighth of the strobe | 1.2 pJ/bit or less | 0.367 pJ/bit | 0.330 pJ/bit | 0.407 pJ/bit | schematic | bench lane |
| model against transistors, write eye height and width | 20 % or less | 16.3 %, 8.1 % | 13.8 %, 7.7 % | 15.0 %, 7.0 % | model and schematic | bench lane |
| DRAM strobe crossing less the write eye's centre, wires 1 and 2 (project row) | -6 to 6 ps | 5.76, 7.28 ps | 6.36, 5.75 ps | 7.66, 8.30 ps | schematic | bench lane |
| read sampling margin, signed (reported) | none | 29.7 ps | 25.1 ps | 35.4 ps | schematic | bench lane |
| read sampling margin, wires doubled (reported) | none | 34.5 ps | 23.4 ps | 32.5 ps | schematic | bench lane --wires 2 |
| read VREF less its tap at each burst's first bit (reported) | none | -0.31, -0.28 mV | -0.86, -0.37 mV | -0.17, -0.24 mV | schematic | bench lane |
| write strobe duty error at the DRAM pad (reported) | none | 0.7 ps | 3.4 ps | 0.1 ps | schematic | bench lane |
| short-profile write eye, transistors (reported, under the model row's 0.6 UI at ss and pending as short_eye_transistors) | none | 215.1 mV, 0.614 UI | 191.0 mV, 0.545 UI | not run | schematic | bench lane |
| model against transistors, short-profile write eye height and width | 20 % or less at ss | 5.7 %, 5.1 % | 11.0 %, 13.2 % | not run | model and schematic | bench lane |
| short-profile DRAM strobe crossing less the write eye's centre (project row) | -6 to 6 ps | 10.52 ps | -1.59 ps | not run | schematic | bench lane |
| short-profile energy (stretch) | 0.4 pJ/bit or less | 0.130 pJ/bit | | | schematic | bench lane |
| lane CPU time per compared bit (plan's budget) | 3 s or less | 2.40 s | 2.18 s | 2.55 s | | bench lane |
| short-channel write eye at the logic's codes | 150 mV and 0.6 UI or more | 224.5 mV, 0.642 UI | 209.2 mV, 0.614 UI | 234.4 mV, 0.634 UI | model | bench model |
| model bit errors and bits, both profiles, eight DQs | 0, 100,000 or more | 0 of 282,624 | 0 of 282,624 | 0 of 282,624 | model | bench model |
| eight-DQ training time, long profile (stretch) | 30 us or less | 18.3 us | 17.8 us | 19.0 us | model | bench model |
| pull-up and pull-down impedance after calibration | 54 to 66 ohm | 61.03, 61.34 ohm | 60.76, 60.41 ohm | 61.08, 60.24 ohm | schematic | bench cal |
| read termination, both profiles | 54 to 66 ohm | 61.34 ohm | 60.41 ohm | 60.24 ohm | schematic | bench cal |
| pull-up and pull-down impedance after calibration, 32 mismatch seeds, seed furthest from 60 ohm | 54 to 66 ohm | 61.11, 61.40 ohm | 60.90, 60.52 ohm | 61.14, 60.27 ohm | schematic | bench mismatch |
| comparator offset after cancellation, worst of 32 seeds | 6 mV or less | 2.39 mV | 2.40 mV | 3.10 mV | schematic | bench mismatch |
| slicer offset after trim, worst of four slicers and 32 seeds | 8 mV or less | 7.08 mV | 6.84 mV | 6.85 mV | schematic | bench mismatch |
| slicer offset before trim, worst of four slicers and 32 seeds (reported) | none | 22.84 mV | 23.15 mV | 23.65 mV | schematic | bench mismatch |
| delay line range, largest fine step, reversals, wires 1 | 187.5 ps, 3 ps, 0 | 468.1 ps, 0.97 ps, 0 | 632.7 ps, 1.27 ps, 0 | 368.7 ps, 0.80 ps, 0 | schematic | bench dcdl |
| delay line range, largest fine step, reversals, wires 2 | 187.5 ps, 3 ps, 0 | 511.4 ps, 1.09 ps, 0 | 703.3 ps, 1.46 ps, 0 | 395.5 ps, 0.87 ps, 0 | schematic | bench dcdl |
| receive phase error, wires 1 and 2 (reported) | none | 0.66, 0.63 ps | 0.10, 0.27 ps | 0.72, 0.77 ps | schematic | bench divider |
| logic checks and failures on the model | 1000 or more, 0 | 2754, 0 | | | model | bench logic |

Every figure in the table comes from the sign-off run of a clean clone at b1a8a1d (`.ci/run` with an empty HOME), in which each bench runs as `python3 bench/NAME.py --corner X [--wires 2] --folder F`. Against the sign-off run at 5f56aa9, only the read figures moved (the lane now takes DQ 0's slicer trims and pre's release from the logic), the training time grew with the DRAM VREF walk's settling waits, the lane's CPU a bit fell on a faster machine, and the mismatch rows are new; bench mismatch's datasheet section gives each worst seed. The lane's codes are those that dunstrobe_ctrl found on the model at the same corner, the only training, and the DRAM's sampler decides every write against the DRAM VREF that the logic trained. The write centre misses its 6 ps at four of the six lane runs and on the short profile at tt; signoff/pending lists them with their figures. The short write runs only at tt and ss, where its rows are judged. The lane proves no error rate: it compares 256 bits, and ngspice's devices are noiseless in a transient. The model's error count is an estimate with 0.38 to 0.55 mV rms of noise from .noise runs and a stated 1 ps rms of jitter, at the logic's codes, with every DQ's chain offset at zero (note "Chain offsets fail write training at ss"). The logic's OpenROAD flow is not built.

## Run time

The sign-off run of a clean clone at b1a8a1d (`.ci/run` with an empty HOME, 8 cores) took 57.1 minutes and 331 CPU minutes with its tests, and ended SIGNOFF OPEN. The plan allows today's benches 124 CPU minutes (146 with the flow), so the run does not fit a machine with 2 cores, and signoff/pending keeps the row signoff_cpu. `.ci/run` prints each bench run's CPU and wall time against the table and its time-out at its end. Every run ended within a third of its time-out but bench model at tt, 916 s against 2400, which ran beside the three mismatch corners' 24 workers, so bench model's time-out is now 50 minutes. Bench mismatch, new in this run, took half the CPU (doc/mismatch.md, section Run time). The lane and bench dcdl, which did not change, took 40 % less CPU than at 5f56aa9, so this run's machine was that much faster.

| bench | runs | CPU minutes at b1a8a1d | CPU minutes at 5f56aa9 | plan's budget |
|---|---|---|---|---|
| mismatch | 3 | 154.7 | | 24 |
| lane | 6 | 89.2 | 150.2 | 48 |
| dcdl | 6 | 45.4 | 73.2 | 12 |
| cal | 3 | 11.3 | 19.3 | 6 |
| model | 3 | 13.7 | 23.1 | 9 |
| faults: model, dcdl, logic | 1, 1, 1 | 3.7, 1.0, 0.7 | 7.9, 1.9, 1.4 | 3, 2, 3 |
| dcdl_fine | 1 | 1.1 | 2.1 | 2 |
| divider | 6 | 0.8 | 1.1 | 3 |
| logic | 1 | 2.5 | 4.1 | 3 |
| tests | 1 | 6.2 | 10.8 | 3 |
| total | | 330 | 295 | 124 |

The cuts are described in the datasheet sections of the lane, the delay line, the divider, the calibration, the model and the logic. The note "Sign-off run over the plan's CPU table" lists the attempts at the table and what stands in its way, and the notes on each bench's run time give the causes measured.

## Getting started

Two commands do all the set-up on a fresh machine that has the tools below. The first runs the whole lane at the typical corner (block figures and the logic's training on the model, then PRBS7 written and read back through pads and the long channel on transistors) and prints its figures. The second passes the tests.

```
make lane
make test
```

Each first runs `make setup`, which checks that every tool below is on PATH and that PDK_ROOT holds the ASAP7 kit, prints one line for each thing that is missing and fails if anything is, and then installs the Python packages in requirements.txt with pip.

`make signoff` runs the project's sign-off, `signoff run signoff/dunstrobe.toml`, which CI runs whole on every landing. signoff is a tool that the project needs, installed on the machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending. `make model`, `make cal`, `make dcdl`, `make divider`, `make mismatch` and `make logic` run one sign-off bench at one corner (CORNER=ss or ff selects another), and `make receiver`, `make slicer`, `make vref`, `make strobe` and `make driver` run the block benches that sign-off does not.

### Requirements

The project's machines have all of these installed. PDK_ROOT names the folder that holds the ASAP7 kit (its asap7 subfolder), every deck reads the kit's models and cells through it, and setup fails when it is unset or the kit's files are missing there. On another machine the tools come from the sources below.

| requirement | source |
|---|---|
| ngspice 45 with OSDI and XSPICE, whose code models include d_cosim | the ngspice project's release 45, built from source with `--enable-osdi --enable-xspice`. Debian 13's ngspice package is release 44.2, which setup refuses. |
| Icarus Verilog (iverilog and vvp) 12 or later, with libvvp | Icarus Verilog built from source with `--enable-libvvp`, its libvvp.so placed beside ngspice's ivlng.so (lib/ngspice under ngspice's prefix), because the Icarus interface of d_cosim loads it there for bench cal. Whether Debian's iverilog package carries libvvp was not checked. The tests and benches have run only on Icarus Verilog 13. setup checks the version and both libraries. |
| Yosys with the read_slang command | a Yosys with the yosys-slang front end built in, so that read_slang runs without loading a plug-in (Yosys 0.69 on the project's machines). Debian 13's yosys package has no read_slang. |
| the ASAP7 kit in $PDK_ROOT/asap7 | the ASAP7 predictive kit of Arizona State University and Arm, published as the OpenROAD Project's asap7 repository. The decks read the model cards models/ngspice/7nm_TT.pm, 7nm_SS.pm and 7nm_FF.pm, the cell netlist netlist/asap7sc7p5t_28_R.sp and the model models/osdi/bsimcmg.osdi under $PDK_ROOT/asap7, as the kit is laid out on the project's machines. OpenVAF compiles bsimcmg.osdi from the BSIM-CMG Verilog-A source. |
| signoff | the sign-off tool, installed on the machine and not part of this repository |
| GNU make | Debian's make package |
| Python 3.11 or later with pip | as below |

The Makefile runs `python3` from PATH, and PYTHON selects another (`make test PYTHON=/path/to/python3`, or PYTHON set in the environment). Debian's /usr/bin/python3 is marked as managed by the system and refuses pip, and setup stops on it with a message rather than install into it. On the project's machines the python3 on PATH is Python 3.11 under pyenv, which takes pip as it is. Elsewhere, make a virtual environment outside the repository and activate it before make:

```
python3 -m venv ~/venvs/dunstrobe
. ~/venvs/dunstrobe/bin/activate
make setup
```

Activating it matters because the sign-off benches run as `python3 bench/NAME.py`, from PATH, whatever PYTHON says.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | leaf blocks and the three slice levels, ngspice subcircuits |
| rtl/ | the logic, synthesisable SystemVerilog |
| model/ | the real-number SystemVerilog model and its typical tables |
| bench/ | benches and their plain decks, the DRAM model and the generated channel ladders |
| budget/ | link budget and channel generator (numpy, scikit-rf) |
| dunstrobe/ | Python measurement code used by the benches, with its tests under tests/ |
| doc/ | datasheet sections of each block, design review, design-failure notes and plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |

## Datasheet

The block sections are doc/driver.md, doc/strobe.md, doc/dcdl.md, doc/receiver.md, doc/slicer.md, doc/vref_dac.md, doc/divider.md, doc/calibration.md, doc/channels.md and doc/dram_model.md. doc/logic.md describes the logic, doc/model.md the model, doc/lane.md the lane bench, doc/mismatch.md the mismatch run and doc/corners.md the runs at crossed corners. doc/design_review.rst keeps the review findings and the tests that cover them, and doc/notes/ holds one note for each design failure met, with its cause and fix.
