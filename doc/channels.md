# Channels

The slice is verified on two channels, each a lumped RLGC ladder built from per-unit-length values held in budget/link_budget.py. The same values give the scikit-rf model that the link budget uses, so the ladder and the budget describe one line. The channels are the project's own models and no compliance with a standard is claimed.

| channel | Z0 | length | delay | loss at 4 GHz | sections | lines |
|---|---|---|---|---|---|---|
| long | 50 ohm | 40 mm | 268 ps | 7.0 dB | 40 | three coupled (channel_long), or one (channel_strobe) |
| short | 50 ohm | 3 mm | 20 ps | 2.0 dB | 6 | one (channel_short) |

Z0 and delay hold at 4 GHz, where sqrt(L/C) and sqrt(LC) times the length take these values. Loss is the S21 of the bare line between 50 ohm ports. The line disperses, so its delay is longer at low frequency (the long line's pulse peaks 285 ps after the pulse centre).

## Ports

| subcircuit | ports | use |
|---|---|---|
| channel_long | a_near v_near b_near a_far v_far b_far | DQ victim v between aggressors a and b |
| channel_strobe | near far | one strobe line, used twice for DQS_t and DQS_c |
| channel_short | near far | short profile |

Ground is node 0. The ladders hold no pad capacitance, so the lane adds 200 fF at each end. Channel elements do not take rscale or cscale.

## Per-unit-length values

The series impedance is R_dc + R_s sqrt(f) (1 + j) + j 2 pi f L_ext, so the skin resistance brings its equal internal reactance. The shunt admittance is j 2 pi f C(f), where C(f) follows a wideband Debye (Djordjevic-Sarkar) model with corners at 1 MHz and 1 THz. Its loss tangent is nearly constant across the band and it stays causal.

| value | long | short |
|---|---|---|
| R_dc | 50 ohm/m | 3000 ohm/m |
| R_s | 0.01833 ohm/m/sqrt(Hz) | 0.06944 ohm/m/sqrt(Hz) |
| L_ext | 288.9 nH/m | 158.6 nH/m |
| L at 4 GHz | 335.0 nH/m | 333.3 nH/m |
| C at 4 GHz | 134.0 pF/m | 133.3 pF/m |
| loss tangent at 4 GHz | 0.0958 | 0.0958 |
| conductor share of attenuation at 4 GHz | 0.60 | 0.87 |

The long line's skin and dielectric terms are scaled together from a 60 % and 40 % split until S21 at 4 GHz is exactly 7.0 dB. The short line uses the long line's dielectric and its conductor takes the rest of the 2.0 dB. Its high R_dc stands for a thin package route.

## Ladder construction

Each section is a pi section, with half the shunt ladder at each end, so neighbouring halves merge at the inner nodes. The series branch is R_dc and L_ext in series with six parallel R-L cells whose corners lie from 20 MHz to 80 GHz. The cells and a small correction to L_ext are fitted by non-negative least squares to R_s sqrt(f) (1 + j) from 0.1 to 20 GHz, within 2 %. The shunt branch is a capacitor in parallel with six series R-C branches whose corners lie from 30 MHz to 100 GHz, fitted to C(f) over the same band, with the loss tangent within 1.2 %.

In channel_long the lines are coupled at every section. The inductors L_ext of neighbouring lines carry a K element whose mutual inductance is 5 % of L at 4 GHz. Between neighbouring nodes sits a copy of the shunt ladder scaled to 5 % of the line capacitance, and each line's ground ladder is reduced by 5 % for each neighbour. The victim therefore keeps its single-line Z0 while its neighbours are held quiet, and the mutual capacitance has the same dielectric loss as the rest of the line. With equal inductive and capacitive coupling the far-end crosstalk nearly cancels and the near-end coefficient is (0.05 + 0.05) / 4.

The ladder files are generated and must not be edited by hand. `python3 budget/link_budget.py --ladders` rewrites them, and a test fails when a committed ladder differs from the generator's output.

## Measured figures

The figures below come from ngspice-45 runs of tests/test_link_budget.py on the schematic ladders. The channels do not spread with corner. Sources and loads are 50 ohm and every unused port is terminated in 50 ohm.

| figure | channel_long (victim) | channel_strobe | channel_short | limit in test |
|---|---|---|---|---|
| loss at 4 GHz, AC | 7.070 dB | 7.063 dB | 2.008 dB | nominal +-0.2 dB |
| pulse peak against scikit-rf | -1.6 % | -1.5 % | not run | 3 % |
| pulse peak time against scikit-rf | -1.75 ps | -0.75 ps | not run | 5 ps |
| largest pulse deviation, share of model peak | 1.8 % | 2.1 % | not run | 3 % |

The pulse is 125 ps wide at half height with 20 ps linear edges. The model response is the inverse FFT of S21 that scikit-rf computes from the per-unit-length values over 16384 points at 1 ps. The long ladder runs 0.06 dB above the model at 8 GHz and 2.0 dB above it at 20 GHz, because the sections are lumped. The loss plot is doc/plots/channel_loss.png and is drawn by `python3 budget/link_budget.py --plot`.

Near-end crosstalk was measured with the same pulse, 0.5 V into aggressor a. The victim's near end peaks at +13.0 mV against the +12.5 mV that the coupling coefficient gives, and its far end peaks at +4.6 mV.

## Write eye budget

The budget drives the long channel from a 60 ohm source switching between 0 and 0.7 V with 20 ps linear edges, through 200 fF pads at both ends into a 60 ohm ground termination. The eye comes from the PRBS7 pattern that the pulse response builds by superposition. VREF is set half way across the phase with the largest opening, and the eye is then measured as the lane measures its own. Crosstalk, noise and jitter are not included, so the figure is a model estimate.

| source of pulse | eye height | eye width |
|---|---|---|
| scikit-rf model (link budget) | 129 mV | 0.81 UI |
| channel_strobe ladder in ngspice | 128 mV | 0.82 UI |

## Step tables for the model

`python3 budget/link_budget.py --steps FOLDER --long-ohm R --short-ohm R --odt-ohm R --edge-ps T` writes steps_long.txt and steps_short.txt, which the real-number model reads. Bench model runs it at each corner with the driver impedances and edge that it has measured there. Each table holds 4096 points at 1 ps and names its generator and the impedances in its first line.

The three coupled lines of the long channel are solved by modes. Neighbours couple by 5 % of L at 4 GHz and 5 % of the line's capacitance, with its dielectric loss, as the ladder builds them, so the tridiagonal neighbour matrix diagonalises both the series and the shunt matrices and each of the three modes is a plain line. The modes give the lines' nodal admittance matrix, to which the pads, the source resistances and the terminations are added at the ports, and one linear solve a frequency gives every port voltage. Each response is the inverse FFT of that transfer times the spectrum of a linear ramp of the given edge, summed into a step. A causal double pole at 200 GHz limits the band, because a zero-phase window would fold part of the pad current's spike to the end of the window and offset the whole table.

| table | column | response |
|---|---|---|
| steps_long.txt | write | victim at the DRAM pad for a unit source step behind the driver impedance, 200 fF at both pads, 60 ohm termination, aggressors at 60 ohm at both ends |
| steps_long.txt | aggressor | the same pad for a unit step of aggressor a behind 60 ohm, 20 ps edge |
| steps_long.txt | strobe | one strobe line at its DRAM pad, single line, 60 ohm termination |
| steps_long.txt | read | victim at the controller pad, ODT at the given impedance, for a unit step of the DRAM's 40 ohm driver with a 30 ps edge |
| steps_long.txt | read_aggressor | the controller pad for a unit step of aggressor a at the controller end |
| steps_short.txt | write, strobe | far pad of the unterminated short line |
| steps_short.txt | read | controller pad with ODT, DRAM driver as above |
| steps_short.txt | line_current | current into the short line and far pad for a unit step of the near pad voltage (1 ps edge) |
| steps_short.txt | line_far | far pad voltage for the same step |

The long line's step reaches 0.478 of the source at 4 ns against the 0.492 of its DC divider, because the skin and dielectric terms settle slowly. The model holds a table's last value for older transitions.
