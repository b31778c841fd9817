# Receive divider

rx_div divides the received strobe clock by two and gives the four 2 GHz phases that clock the read slicers. Its input is the gated, delayed strobe from the receive delay line. rph1 also serves as rclk for des4to8 and rx_fifo.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.665 to 0.735 V |
| clk | input | received strobe clock, 4 GHz, full-swing CMOS |
| rstb | input | reset, active low, asserted asynchronously |
| rph0, rph1, rph2, rph3 | output | 2 GHz phases, each rising 125 ps after the one before |

clk presents 14 fins of gate (the clock gate and one small inverter) and its wire. rstb presents 12 fins.

## Operation

The slave latch is transparent while clk is high and the master latch while clk is low, with the master's input taken from the inverted slave output. Every rising clk edge therefore toggles rph0 and rph2, and every falling clk edge toggles rph1 and rph3. Counting rising clk edges from the first one after reset release (n = 1, 2, 3 ...), the outputs move as follows.

| clk edge | rises | falls |
|---|---|---|
| rising edge n, n odd | rph0 | rph2 |
| falling edge after rising edge n, n odd | rph1 | rph3 |
| rising edge n, n even | rph2 | rph0 |
| falling edge after rising edge n, n even | rph3 | rph1 |

Each output edge follows its clk edge by the divider delay, given as first_edge in the results. rph0 is high from rising edge 1 to rising edge 2, so its rising edges fall on the odd rising clk edges. The spacing between successive phases equals the clk high or low time, so a duty error of the incoming clk passes one for one into the phase spacing.

## Circuit

```
clk ─┬─ NAND ─ clock_bar ─┬─ inverter ─── clock_true ─ slave  (slave_true, slave_comp)
     │   │                └─ pass gate ── clock_comp ─ master (master_true, master_comp)
     │ armed
     └─ arm latch (set by rstb low, cleared with rstb high and clk low)

slave_true  ─ 3 inverters ─ rph2        master_true ─ 3 inverters ─ rph1
slave_comp  ─ 3 inverters ─ rph0        master_comp ─ 3 inverters ─ rph3
```

Each latch is a pair of NMOS stacks with a weak cross-coupled keeper. A stack of a clock device and a data device pulls one node down on the rising edge of that latch's clock, and the keeper lifts the other node. The slave is switched by clock_true and the master by clock_comp, so every rising phase edge is made by the same sequence, a stack pull-down followed by three inverters of 2, 6 and 20 fins. The two clocks come from one NAND, through an inverter for clock_true and an always-on pass gate for clock_comp. The NAND's pull-up and stack are sized so that the master clock rises half a clk period after the slave clock at every corner.

rph1 and rph3 also carry the byte's capture flops. rph0 and rph2 carry an internal balance load of 62 NMOS and 62 PMOS fins of gate and eight route capacitors, whose 50 % delay is within 0.5 ps of that of sixteen DFFHQNx1 clock pins at tt, ss and ff.

## Reset

While rstb is low, rph0 and rph1 are low and rph2 and rph3 are high. clock_true is held low and clock_comp high, so the master follows the slave and a static or toggling clk at either level changes no output. Asserting rstb takes effect at once.

Release is retimed by the arm latch. It takes effect only once rstb is high and clk is low, so the first rising clk edge after that always sets rph0. A release while clk is high waits for the next falling clk edge. rstb must rise at least 60 ps before a rising clk edge for that edge to be the first one. A release closer to the edge either delays the first rph0 edge by up to 40 ps or moves it to the next rising edge, and never sets another phase first. The read gate is expected to release rstb in the static part of the read preamble, where no clk edge follows for two strobe periods.

## Load

Each output is designed for the full byte.

| output | load |
|---|---|
| rph0 to rph3 | eight rx_slicer clock inputs and eight routes of one wire load each |
| rph1, rph3 | also sixteen DFFHQNx1 clock pins (two capture flops a DQ in des4to8) and eight more routes |
| rph0, rph2 | also the internal balance load described above |

The switched charge of the rph1 load over a full-swing edge is that of 14 fF at tt and of 17 fF with wire loads doubled.

## Results

All figures are from the schematic, bench divider (`python3 bench/divider.py --corner C --wires W`).

| corner | wires | phase error (ps) | first edge (ps) | slowest edge (ps) | toggles at 5 GHz |
|---|---|---|---|---|---|
| tt | 1 | 0.40 | 62.2 | 14.5 | yes |
| tt | 2 | 0.35 | 70.8 | 16.9 | yes |
| ss | 1 | 0.50 | 85.6 | 21.5 | yes |
| ss | 2 | 0.74 | 100.1 | 25.7 | yes |
| ff | 1 | 0.72 | 48.2 | 10.9 | yes |
| ff | 2 | 0.71 | 53.4 | 12.4 | yes |

The architecture's first-cut budget (dunstrobe architecture, Analog blocks) asks for a phase spacing within 5 ps of 125 ps and toggling at 5 GHz at ss with wires doubled. Both hold at every corner run.

The bench drives clk from a PWL source with 15 ps edges through an INVx2 kit inverter, at 4 GHz through reset and the measurement and then at 5 GHz. rstb comes through an INVx1 and is released in the middle of a low clk half period after two clk cycles in reset. Each phase carries the byte load of the table above, built from one rx_slicer and one DFFHQNx1 instance with every device multiplied by eight and sixteen, with the slicer inputs held 40 mV apart around 0.4 V. The run starts from 0 V.

| figure | definition |
|---|---|
| phase_error_ps | largest deviation from 125 ps of the spacing between successive rising crossings of the four phases at VDD/2, over four clk cycles from the second rising clk edge after release. It includes the bench clock's duty error of 0.35 to 0.49 ps (input_duty_error_ps). |
| first_edge_ps | from the first rising clk crossing after rstb's release to rph0's first rise, both at VDD/2 |
| edge_ps | slowest 20 to 80 % rise or fall of any phase over the same window |
| toggles_5ghz | 1 when, over four 5 GHz cycles, the phases rise in order, swing beyond 10 % and 90 % of VDD and make one rising edge for every two clk rising edges |

## Verification

tests/test_phases.py checks the measurement on waveforms with known spacings, a swapped phase, a phase at the clock rate and broken inputs, and runs rx_div at tt (marked spice) with a release while clk is low and while clk is high. tests/test_divider_bench.py checks the bench's load multiplication and clock source.

Three figures come from runs outside the bench. The 60 ps release margin is from a release sweep on rx_div with 15 fF loads at tt, ss and ff. The balance delay is from a comparison of one inverter driving the balance load and sixteen flop clock pins. The 14 fF and 17 fF loads are from the charge drawn by the byte load under a full-swing ramp.

Not run: the mismatch run, supply noise, an extracted layout and the lane with the divider in strobe_slice. Random jitter is not simulated, because ngspice's devices are noiseless in transient.
