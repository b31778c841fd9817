# Receiver front end

The receiver amplifies the pad voltage against VREF, or DQS_t against DQS_c, to a differential signal that four StrongARM slicers can resolve. It has two stages. rx_preamp is a PMOS differential pair with resistive loads to VSS, and rx_gain is an NMOS differential pair with a PMOS active load. The strobe slice adds rx_squarer, which turns rx_gain's differential output into the single-ended CMOS clock that the receive delay line takes.

All three blocks run from VDD, and the two amplifiers each take 20 uA into their ibias port from the bench reference.

## rx_preamp

The input pair is two 64-fin slvt PMOS devices. They run near weak inversion, with a source-gate voltage near 0.2 V, so the tail keeps enough headroom at 0.45 V input common mode. The 100 uA tail is a 160-fin slvt PMOS mirrored from a 32-fin diode, and the diode takes its 20 uA from an NMOS mirror of ibias. Each output has a 3.3 kohm load to VSS and an NMOS bleed that sinks 20 uA of the side's 50 uA. The bleed lets the resistor be larger for the same output common mode, which must stay low so that the pair stays in saturation at 0.1 V input common mode.

The output common mode falls as the input common mode rises towards 0.45 V, because the tail then runs short of headroom and its current drops.

## rx_gain

PMOS source followers with 30 uA each lift the preamplifier's low output by about 0.3 V, so the NMOS pair below has room for its 60 uA tail. The follower currents and the tail are mirrored from ibias. The pair is two 12-fin slvt NMOS devices. The load is a 14-fin lvt PMOS diode on each side in parallel with a cross-coupled pair of 10 fins, which cancels part of the diode conductance and stays short of latching. The diode sets the output common mode near 0.43 V, inside the slicers' range of 0.4 to 0.5 V.

With the strobe or full read data at its input, rx_gain limits, and its outputs swing over the range given under Measured figures.

## rx_squarer

A plain CMOS inverter after outp does not square the strobe. outp is centred well above an inverter's trip point, so an inverter either never switches or switches with a duty error near 100 ps. rx_squarer senses outp against outn with a self-biased complementary amplifier (PMOS and NMOS pairs sharing one bias node) and drives a CMOS inverter. Its output follows outp, so it is in phase with DQS_t. The output inverter has six NMOS fins against four PMOS fins, which centres its trip on the amplifier's output edges.

With both inputs equal, as with an idle bus, rx_squarer's output level is not defined by design. The read gate ahead of the delay line blocks it outside a burst.

## Ports

| block | port | direction | description |
|---|---|---|---|
| rx_preamp | inp | in | pad (data) or DQS_t (strobe), 0.1 to 0.45 V common mode |
| rx_preamp | inn | in | VREF (data) or DQS_c (strobe) |
| rx_preamp | ibias | in | 20 uA from the reference, diode-connected NMOS inside |
| rx_preamp | outp, outn | out | to rx_gain inp, inn |
| rx_gain | inp, inn | in | from rx_preamp outp, outn |
| rx_gain | ibias | in | 20 uA from the reference, diode-connected NMOS inside |
| rx_gain | outp, outn | out | to the four slicers' inp, inn, or to rx_squarer |
| rx_squarer | inp, inn | in | from rx_gain outp, outn |
| rx_squarer | out | out | CMOS strobe to the read gate and the receive delay line |

Every block also has VDD and VSS as its first two ports. outp rises when inp rises above inn in each block.

## Supply currents

| block | VDD current at tt | with ibias |
|---|---|---|
| rx_preamp | 140 uA | 160 uA |
| rx_gain | 124 uA | 144 uA |
| rx_squarer, toggling at 4 GHz | 16 uA | no ibias |

rx_squarer draws 0.6 uA with both inputs at rest.

## Measured figures

The figures come from ngspice-45 runs of the schematic netlists in bench receiver (`python3 bench/receiver.py --corner tt`, then ss, ff, and tt with `--wires 2`). The first-cut budgets that they are held against are those of the dunstrobe architecture, section Analog blocks, which ask for a preamplifier gain of 2 or more to 6 GHz over 0.1 to 0.45 V input common mode and a chain gain of 4 or more at 4 GHz.

| figure | tt | ss | ff | tt, wires doubled |
|---|---|---|---|---|
| preamplifier gain at 6 GHz, 0.10 V common mode | 3.26 | 2.07 | 3.57 | 3.25 |
| preamplifier gain at 6 GHz, 0.21 V common mode | 3.38 | 2.86 | 3.50 | 3.36 |
| preamplifier gain at 6 GHz, 0.45 V common mode | 2.63 | 2.21 | 2.84 | 2.62 |
| chain gain at 4 GHz, 0.10 V common mode | 9.68 | 4.87 | 11.6 | 9.52 |
| chain gain at 4 GHz, 0.21 V common mode | 10.2 | 7.03 | 11.5 | 10.1 |
| chain gain at 4 GHz, 0.45 V common mode | 8.22 | 5.85 | 9.45 | 8.08 |
| chain bandwidth, 0.21 V common mode | 4.82 GHz | 4.10 GHz | 5.44 GHz | 4.64 GHz |
| preamplifier output common mode, 0.21 V input | 0.136 V | 0.156 V | 0.127 V | 0.136 V |
| rx_gain output common mode, 0.21 V input | 0.427 V | 0.417 V | 0.460 V | 0.427 V |
| input capacitance at inp, differential drive, 4 GHz | 4.7 fF | 4.0 fF | 5.1 fF | 4.7 fF |
| data eye height at the slicer inputs | 691 mV | 661 mV | 678 mV | 691 mV |
| data eye width at the slicer inputs | 0.91 UI | 0.89 UI | 0.94 UI | 0.91 UI |
| data eye height at the pad, against VREF | 336 mV | 320 mV | 352 mV | 336 mV |
| rx_gain outp range, read data | 0.353 to 0.701 V | 0.326 to 0.662 V | 0.395 to 0.737 V | 0.353 to 0.701 V |
| pad to slicer input delay | 88 ps | 88 ps | 78 ps | 89 ps |
| strobe duty error at rx_gain's differential output | 0.73 ps | 0.54 ps | 0.62 ps | 0.71 ps |
| strobe duty error at rx_squarer's output | -0.28 ps | -0.91 ps | 2.09 ps | -0.20 ps |
| supply current of rx_preamp and rx_gain, read data | 262 uA | 252 uA | 280 uA | 262 uA |

Gains are differential output over differential input. The chain gain includes rx_preamp, rx_gain and the slicer load. A positive duty error means the clock is high for longer than half its period. The data eye is taken over 127 bits of PRBS7 after 12 settling bits, a short run that proves no error rate.

## Bench conditions

In the AC runs each input carries half of a 1 V differential signal on the stated common mode, and each rx_gain output is loaded with four 0.3 fF capacitors for the slicer gates. The read-data run drives PRBS7 from a 0 to VDD source through 40 ohm, a 1 pF and 10 ohm stand-in for the channel, and a pad with 200 fF and 60 ohm to ground, so the pad swings between 0 and 0.42 V. VREF is 0.21 V through 2 kohm with 2 pF. The strobe run drives DQS_t and DQS_c at 4 GHz with 30 ps edges through 40 ohm into the same pad, and rx_squarer drives a kit NAND2x1 in place of the delay line's input gate. The same run also feeds a kit INVx1 from outp to check the plain inverter, and prints the number of edges it made.

## Schematic

```
rx_preamp

ibias --+------------+               VDD ----+--------------+
        |            |                       |              |
    [N bias 8]  [N mirror 8]          [P reference 32]  [P tail 160]
        |            |  reference ---------+-+              | tail
       VSS          VSS                                +----+----+
                                                       |         |
                                          inp --[P left 64]  [P right 64]-- inn
                                                       |         |
                                                     outn       outp
                                                       |         |
                                        3.3k || [N bleed 8]   3.3k || [N bleed 8]
                                                       |         |
                                                      VSS       VSS

rx_gain

 VDD --[P source 3]-- shiftp        VDD --[P diode 14]--+--[P cross 10, gate outp]-- VDD
 inp --[P follower 8]-- shiftp            outn ---------+
 (follower drain to VSS)                  outn --[N left 12, gate shiftp]-- tail
                                    VDD --[P diode 14]--+--[P cross 10, gate outn]-- VDD
 VDD --[P source 3]-- shiftn              outp ---------+
 inn --[P follower 8]-- shiftn            outp --[N right 12, gate shiftn]-- tail
                                          tail --[N tail 6, 60 uA]-- VSS

rx_squarer

 VDD --[P tail 8]-- top --[P left 8, gate inn]-- bias -------[N left 8, gate inn]-- bottom
                    top --[P right 8, gate inp]-- amplified --[N right 8, gate inp]-- bottom
 bottom --[N tail 8]-- VSS        both tail gates on bias
 amplified --[inverter, P 4, N 6]-- out
```

Device sizes are in fins. Every device is 20 nm long.

## Integration

rx_squarer is a leaf cell and must be listed with the other receiver cells, both in the corner's list of leaves and in the sign-off library. The strobe slice places it between rx_gain and the read gate. The strobe's rx_gain should drive nothing but rx_squarer, so that both outputs see the same load.

The slicer load assumed here is 0.3 fF a gate. The rx_slicer netlist has 12-fin input devices, which load rx_gain more. Two runs outside the bench used four rx_slicer instances in place of the capacitors. In an AC run at ss with the slicer clocks low, the chain gain at 4 GHz was 4.58 at 0.1 V common mode and 6.60 at 0.21 V. In a read-data run at tt with the slicers clocked on four 2 GHz phases, the eye at the slicer inputs was 654 mV and 0.91 UI, and the pad to slicer input delay grew by 16 ps. The same AC run at tt did not reach an operating point in ten minutes and was stopped, so it gave no figures.

## Not run

No mismatch run, noise analysis, supply-rejection or common-mode-rejection run was made, and the offset of the chain is therefore not known. The ss and ff corners were not run with wires doubled. The strobe was run only with 0.42 V lines from the pad stand-in and not through the strobe channel, and the data only through the lumped stand-in and not through the long or short channel.
