# Receiver front end

The receiver amplifies the pad voltage against VREF, or DQS_t against DQS_c, to a differential signal that four StrongARM slicers can resolve. It has two stages. rx_preamp is a PMOS differential pair with resistive loads to VSS, and rx_gain is an NMOS differential pair with a PMOS active load. The strobe slice adds rx_squarer, which turns rx_gain's differential output into the single-ended CMOS clock that the receive delay line takes. rx_bias mirrors one reference current to the two amplifiers of every DQ and of the strobe.

## rx_preamp

The input pair is two 96-fin slvt PMOS devices. They run near weak inversion, so the tail keeps enough headroom at 0.45 V input common mode. The 100 uA tail is a 160-fin slvt PMOS mirrored from a 32-fin diode, and the diode takes its 20 uA from an NMOS mirror of ibias. Each output has a 3.3 kohm load to VSS and an NMOS bleed that sinks 20 uA of the side's 50 uA. The bleed lets the resistor be larger for the same output common mode, which must stay low so that the pair stays in saturation at 0.1 V input common mode.

While short is high the tail is off. A series NMOS opens the tail mirror, a PMOS holds the tail's gate at VDD, and an NMOS holds the tail node at VSS. Both outputs then rest at VSS through their loads whatever the pad does, so the slicers are nulled with no drive from the pad and rx_gain stays at its operating point. strobe_read ties short low.

The output common mode falls as the input common mode rises towards 0.45 V, because the tail then runs short of headroom and its current drops.

## rx_gain

PMOS source followers with 30 uA each lift the preamplifier's low output by about 0.3 V, so the NMOS pair below has room for its 90 uA tail. The follower currents and the tail are mirrored from ibias. The pair is two 18-fin slvt NMOS devices. The load is a 21-fin lvt PMOS diode on each side in parallel with a cross-coupled pair of 15 fins, which cancels part of the diode conductance and stays short of latching. The diode sets the output common mode near 0.43 V at tt, inside the slicers' range of 0.3 to 0.5 V.

With read data at its input rx_gain limits. The side that carries no current then rises towards VDD, so the output common mode averaged over a read is 60 to 90 mV above the balanced operating point (table below). A slicer's offset matters for decisions near its threshold, which it takes with the chain close to balance, so the null is compared with the balanced operating point.

## rx_squarer

A plain CMOS inverter after outp does not square the strobe. outp is centred well above an inverter's trip point, so an inverter either never switches or switches with a duty error near 100 ps. rx_squarer senses outp against outn with a self-biased complementary amplifier (PMOS and NMOS pairs sharing one bias node) and drives a CMOS inverter. Its output follows outp, so it is in phase with DQS_t. The output inverter has six NMOS fins against four PMOS fins, which centres its trip on the amplifier's output edges.

With both inputs equal, as with an idle bus, rx_squarer's output level is not defined by design. The read gate ahead of the delay line blocks it outside a burst.

In strobe_read the squarer drives the read gate, a NAND of the squared strobe and gate with a 4-fin stack and a 3-fin pull-up, and an inverter of 4 n and 6 p fins after it restores the strobe's sense into the receive delay line's select gate. rx_div takes both edges of the line's output, so every stage's duty error is phase spacing error. The gate and the inverter are sized for equal edges, so together they add +0.6 to +0.7 ps at tt, ss and ff and +0.4 ps at ss_cold. A diagnostic deck of strobe_read alone, driven from this bench's strobe source at receive code 80, gave the figures below from the schematic. The deck is not kept as a bench, so they are not reproduced by any command of the project (the design note "Read gate duty error and the read phase spacing" describes it).

| corner | rx_squarer output (ps) | delay line input (ps) | delay line output (ps) | spacing of rx_div's phases (ps) |
|---|---|---|---|---|
| tt | -2.02 | -1.40 | 1.11 | 123.8 to 126.1 |
| ss | -2.12 | -1.39 | 1.96 | 122.6 to 127.3 |
| ff | -0.62 | 0.02 | 2.09 | 122.9 to 127.1 |
| ss_cold | -3.85 | -3.47 | -0.44 | 124.6 to 125.4 |

## rx_bias

rx_bias takes the 20 uA bench reference out of iref through a stacked PMOS diode and gives 20 uA from each of 18 outputs, one for each amplifier of the byte. Every mirror device is a stack of two 8-fin lvt PMOS devices, because the kit offers only 20 nm channels and a single device gave up to 6 % error at ff, where its drain sits further from the diode's voltage. Each amplifier's ibias input is an 8-fin lvt NMOS diode, so every output sees the same load. An output left unused in a deck ends in bias_load (bench/bias_load.sp), the same 8-fin diode. bench/bias_load.sp also holds byte_bias, which wires rx_bias for one DQ and the strobe, hangs the other 14 outputs on bias_load and senses all 18.

## Ports

Every block has VDD and VSS as its first two ports. outp rises when inp rises above inn in each amplifier.

| block | port | direction | description |
|---|---|---|---|
| rx_preamp | inp | in | pad (data) or DQS_t (strobe), 0.1 to 0.45 V common mode |
| rx_preamp | inn | in | VREF (data) or DQS_c (strobe) |
| rx_preamp | ibias | in | 20 uA from rx_bias into an 8-fin NMOS diode |
| rx_preamp | short | in | static, high switches the tail off for the slicer null |
| rx_preamp | outp, outn | out | to rx_gain inp, inn |
| rx_gain | inp, inn | in | from rx_preamp outp, outn |
| rx_gain | ibias | in | 20 uA from rx_bias into an 8-fin NMOS diode |
| rx_gain | outp, outn | out | to the four slicers' inp, inn, or to rx_squarer |
| rx_squarer | inp, inn | in | from rx_gain outp, outn |
| rx_squarer | out | out | CMOS strobe to the read gate and the receive delay line |
| rx_bias | iref | in | the bench draws 20 uA out of this node to VSS |
| rx_bias | ibias_preamp0 to ibias_preamp7 | out | 20 uA to rx_preamp of DQ0 to DQ7 |
| rx_bias | ibias_gain0 to ibias_gain7 | out | 20 uA to rx_gain of DQ0 to DQ7 |
| rx_bias | ibias_strobe_preamp, ibias_strobe_gain | out | 20 uA to the strobe's rx_preamp and rx_gain |

The port order of rx_bias is VDD VSS iref, then ibias_preamp0 to 7, ibias_gain0 to 7, ibias_strobe_preamp and ibias_strobe_gain. In dq_read the short port drives rx_preamp and the four slicers. The port lists of dq_read and dq_slice are unchanged.

## Bench

`python3 bench/receiver.py --corner X [--wires 2] --folder F` runs three plain decks, each in its own subfolder of F beside the corner file (corner.sp), the kit cells (cells.sp) and the stimulus file (stimulus.sp) that the script writes. A designer can rerun any of them there with `ngspice -b /path/to/bench/DECK.sp`.

| deck | runs | what it holds |
|---|---|---|
| bench/receiver.sp | tone_100, tone_210, tone_450, data, null | byte_bias, rx_preamp, rx_gain and four rx_slicers at trim code 16 clocked on four 2 GHz phases 125 ps apart, each phase through a kit INVx2, each q and qb into a kit INVx1 |
| bench/receiver_ac.sp | ac | byte_bias, rx_preamp and rx_gain, inputs from ideal sources |
| bench/receiver_strobe.sp | strobe | byte_bias, rx_preamp, rx_gain and rx_squarer into a kit NAND2x1 |

The pad is driven from a 0 to VDD source through 40 ohm, a 1 pF and 10 ohm stand-in for the channel, and 200 fF with 60 ohm to ground, so it swings from 0 to 0.55 VDD. VREF comes through 2 kohm with 2 pF. Every bench source is a tanh expression with no breakpoints.

- The tone runs drive a 4 GHz tone of about 5 mV at the pad, with VREF and the pad's DC level at 0.10, 0.21 or 0.45 V, and the slicers clocked. The chain gain is the 4 GHz component of rx_gain's differential output over that of pad less VREF, from 1 to 3 ns.
- The data run drives 140 bits of PRBS7 with 30 ps edges and VREF at the pad's mid level. The eye at the slicer inputs is taken over 127 bits after 12 settling bits. Each slicer decision is compared with the bit at its input when it was clocked.
- The null run holds short high with the slicers clocked, the pad low up to 3 ns and high after. The residual and rx_gain's output common mode are averaged over the last nanosecond of each level.
- The AC run gives rx_preamp's gain at 6 GHz at the three common modes, with rx_gain as its load.
- The strobe run drives DQS_t and DQS_c at 4 GHz through 40 ohm into the same pads.

## Results

Figures come from the schematic netlists in ngspice-45, by the command above with `--corner tt`, `ss` and `ff`, and `--corner tt --wires 2`. Gains are differential output over differential input. A positive duty error means the clock is high for longer than half its period. The data eye is a short run that proves no error rate.

| figure | tt | ss | ff | tt, wires doubled |
|---|---|---|---|---|
| preamplifier gain at 6 GHz, 0.10 / 0.21 / 0.45 V common mode | 3.42 / 3.49 / 2.78 | 2.10 / 2.92 / 2.39 | 3.78 / 3.68 / 2.98 | 3.40 / 3.46 / 2.77 |
| chain gain at 4 GHz, four clocked slicers, 0.10 / 0.21 / 0.45 V | 9.47 / 9.87 / 8.08 | 4.66 / 6.77 / 5.89 | 11.5 / 11.3 / 9.17 | 9.35 / 9.75 / 7.98 |
| null residual across the shorted slicer inputs, pad low / high | -0.007 / 0.000 mV | -0.192 / 0.001 mV | -0.006 / 0.000 mV | -0.007 / 0.000 mV |
| rx_gain output common mode, balanced / null | 0.427 / 0.430 V | 0.414 / 0.423 V | 0.460 / 0.462 V | 0.427 / 0.430 V |
| null common mode less balanced | 3.7 mV | 8.6 mV | 1.6 mV | 3.7 mV |
| rx_gain output common mode, mean over the read | 0.511 V | 0.476 V | 0.550 V | 0.511 V |
| rx_bias outputs, lowest / highest of 18 | 20.18 / 20.18 uA | 19.97 / 19.97 uA | 20.55 / 20.55 uA | 20.18 / 20.18 uA |
| rx_bias worst error against 20 uA | 0.91 % | -0.17 % | 2.76 % | 0.91 % |
| preamplifier output common mode, 0.21 V input | 0.132 V | 0.150 V | 0.126 V | 0.132 V |
| input capacitance at inp, differential drive, 4 GHz | 6.9 fF | 5.9 fF | 7.6 fF | 6.9 fF |
| data eye height / width at the slicer inputs | 689 mV / 0.96 UI | 641 mV / 0.99 UI | 679 mV / 0.95 UI | 688 mV / 0.96 UI |
| slicer decisions wrong / compared | 0 / 126 | 0 / 126 | 0 / 126 | 0 / 126 |
| source edge to slicer input crossing | 66 ps | 71 ps | 63 ps | 67 ps |
| strobe duty error at rx_gain / rx_squarer output | 0.37 / -1.54 ps | 0.33 / -1.83 ps | 0.31 / -0.03 ps | 0.39 / -1.45 ps |
| supply current of rx_preamp and rx_gain, read data | 296 uA | 284 uA | 319 uA | 296 uA |
| supply current of rx_squarer, strobe at 4 GHz | 16.5 uA | 14.5 uA | 19.6 uA | 17.2 uA |
| CPU of the bench run | 53 s | 54 s | 59 s | 60 s |

Every figure at ss meets the first-cut budget of the dunstrobe architecture, section Analog blocks, for its block, and so does every figure at tt and ff.

## Crossed corners

The same command with `--corner ss_cold`, `ff_hot_low`, `ss_passives_low` and `ff_passives_high` gave these figures, once each and outside sign-off.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| preamplifier gain at 6 GHz, 0.10 / 0.21 / 0.45 V common mode | 3.63 / 3.60 / 2.12 | 2.28 / 2.85 / 2.33 | 2.14 / 2.36 / 1.87 | 4.18 / 4.50 / 3.75 |
| chain gain at 4 GHz, four clocked slicers, 0.10 / 0.21 / 0.45 V | 9.09 / 9.39 / 5.99 | 5.72 / 7.35 / 6.13 | 5.01 / 5.63 / 4.60 | 12.4 / 13.9 / 11.8 |
| null residual across the shorted slicer inputs, pad low / high | -0.006 / 0.000 mV | -0.222 / 0.001 mV | -0.166 / 0.001 mV | -0.006 / 0.000 mV |
| rx_gain output common mode, balanced / null | 0.370 / 0.374 V | 0.439 / 0.445 V | 0.415 / 0.423 V | 0.460 / 0.462 V |
| null common mode less balanced | 4.1 mV | 5.9 mV | 7.6 mV | 1.3 mV |
| rx_gain output common mode, mean over the read | 0.462 V | 0.500 V | 0.477 V | 0.549 V |
| rx_bias outputs, lowest / highest of 18 | 19.73 / 19.73 uA | 20.51 / 20.51 uA | 19.97 / 19.97 uA | 20.55 / 20.55 uA |
| rx_bias worst error against 20 uA | -1.36 % | 2.55 % | -0.17 % | 2.76 % |
| preamplifier output common mode, 0.21 V input | 0.129 V | 0.131 V | 0.114 V | 0.166 V |
| input capacitance at inp, differential drive, 4 GHz | 6.6 fF | 6.6 fF | 5.3 fF | 8.5 fF |
| data eye height / width at the slicer inputs | 723 mV / 0.95 UI | 598 mV / 0.98 UI | 643 mV / 0.96 UI | 680 mV / 0.97 UI |
| slicer decisions wrong / compared | 0 / 126 | 0 / 126 | 0 / 126 | 0 / 126 |
| source edge to slicer input crossing | 70 ps | 64 ps | 69 ps | 65 ps |
| strobe duty error at rx_gain / rx_squarer output | 0.43 / -3.38 ps | 0.26 / 2.81 ps | 0.31 / -2.07 ps | 0.38 / 0.97 ps |
| supply current of rx_preamp and rx_gain, read data | 267 uA | 319 uA | 287 uA | 314 uA |
| supply current of rx_squarer, strobe at 4 GHz | 11.7 uA | 19.5 uA | 14.5 uA | 19.7 uA |
| CPU of the bench run | 60 s | 57 s | 98 s | 68 s |

Two figures miss those budgets at a crossed corner. rx_preamp's gain at 6 GHz and 0.45 V input common mode is 1.87 at ss_passives_low, and rx_squarer's duty error is -3.38 ps at ss_cold. The design notes "Receive chain gain short at ss with real slicer loads" and "rx_squarer duty error at ss and 0 C" give the cause and the next attempt.

## Schematic

```
rx_preamp

 ibias --[N bias 8, diode]-- VSS
 reference --[N enable 8, gate short_bar]-- mirror --[N mirror 8, gate ibias]-- VSS
 VDD --[P reference 32, diode]-- reference        VDD --[P park 1, gate short_bar]-- reference
 VDD --[P tail 160, gate reference]-- tail        tail --[N drain 1, gate short]-- VSS
 tail --[P left 96, gate inp]-- outn              tail --[P right 96, gate inn]-- outp
 outn --3.3k-- VSS, outn --[N bleed 8, gate ibias]-- VSS
 outp --3.3k-- VSS, outp --[N bleed 8, gate ibias]-- VSS
 short --[inverter, P 1, N 1]-- short_bar

rx_gain

 VDD --[P source 3]-- shiftp        VDD --[P diode 21]--+--[P cross 15, gate outp]-- VDD
 inp --[P follower 8]-- shiftp            outn ---------+
 (follower drain to VSS)                  outn --[N left 18, gate shiftp]-- tail
                                    VDD --[P diode 21]--+--[P cross 15, gate outn]-- VDD
 VDD --[P source 3]-- shiftn              outp ---------+
 inn --[P follower 8]-- shiftn            outp --[N right 18, gate shiftn]-- tail
                                          tail --[N tail 36, 90 uA]-- VSS

rx_squarer

 VDD --[P tail 8]-- top --[P left 8, gate inn]-- bias -------[N left 8, gate inn]-- bottom
                    top --[P right 8, gate inp]-- amplified --[N right 8, gate inp]-- bottom
 bottom --[N tail 8]-- VSS        both tail gates on bias
 amplified --[inverter, P 4, N 6]-- out

rx_bias

 VDD --[P 8]--[P 8]-- iref (diode, both gates on iref) --> 20 uA drawn by the bench
 VDD --[P 8]--[P 8]-- ibias_preamp0 ... ibias_strobe_gain (18 outputs, gates on iref)
```

Device sizes are in fins. Every device is 20 nm long.

## Integration

rx_squarer and rx_bias are leaf cells and must be listed with the other receiver cells, both in the corner's list of leaves and in the sign-off library. The strobe slice places rx_squarer between rx_gain and the read gate. The strobe's rx_gain should drive nothing but rx_squarer, so that both outputs see the same load. One rx_bias serves the byte at the lane level, with its unused outputs on bias_load.

## Not run

This bench carries no mismatch. Bench mismatch gives the chain's input offset and the slicers' offsets before and after a null over 32 seeds (mismatch run's datasheet section). No noise analysis, supply-rejection or common-mode-rejection run was made. The ss and ff corners were not run with wires doubled. The strobe was run only from the pad stand-in and not through the strobe channel, and the data only through the lumped stand-in and not through the long or short channel. The slicers were clocked at trim code 16 only, and VREF came from a bench source instead of vref_dac.
