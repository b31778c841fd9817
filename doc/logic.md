# Logic

dunstrobe_ctrl is the controller of the byte: eight DQ lanes and the strobe. It holds the registers of both profiles, calibrates the drivers and nulls the slicers through cal_engine, trains the read gate, the read eye and the write eye through train_seq, serialises the host's words for the transmit muxes and collects the received words through des4to8 and rx_fifo. Every module is synthesisable SystemVerilog, one module a file under rtl/, with the register addresses and the PRBS7 functions in the package dunstrobe_map.

| module | function |
|---|---|
| dunstrobe_ctrl | top: registers, cal_engine, train_seq, eight transmit and receive lanes, read gate |
| regs | register port, both profiles, trims and results |
| cal_engine | comparator null, pull-up and pull-down searches, slicer nulls |
| train_seq | calibration, read gate, read eye, write eye, DRAM VREF, read VREF and the DRAM's mode-register writes, with time-outs |
| prbs7 | x^7 + x^6 + 1 generator and self-synchronising checker, 8 bits a word |
| ser8to4 | 1 GHz word to the 2 GHz nibble of a tx_mux4 |
| des4to8 | four slicer decisions a 2 GHz cycle to 8-bit words, bit-slip 0 to 7 |
| rx_fifo | four-entry asynchronous FIFO from rclk to clk_word, Gray pointers, two-stage synchronisers |
| read_gate | the read gate's opening, its count of the burst's strobe edges, its deadline and rx_div's reset |

## Ports

The ports are those of the contract with the model top, `timescale 1ps/1fs`. Packed arrays index the DQ first. gated_strobe was added for the read gate's count, dram_odt for the DRAM's termination mode register, and vref_precharge for vref_dac's start-up precharge.

| port | direction | width | meaning |
|---|---|---|---|
| clk_word | in | 1 | 1 GHz word clock |
| clk_q | in | 1 | 2 GHz mux phase ph0, rising with clk_word |
| rst_n | in | 1 | asynchronous reset, active low |
| reg_addr, reg_write, reg_wdata | in | 8, 1, 32 | register port on clk_word |
| reg_rdata | out | 32 | register at reg_addr, one cycle later |
| train | in | 1 | one-cycle pulse that starts the sequence on the selected profile |
| busy, done | out | 1 each | a training or a mode-register write and its settling wait running, training ended |
| write_word, write_valid | in | DQS x 8, 1 | host words, bit 0 first on the wire |
| read_word, read_valid | out | DQS x 8, 1 | received words |
| dq_nibble | out | DQS x 4 | d3..d0 of each DQ's tx_mux4, d0 in ph0's UI |
| dqs_nibble | out | 4 | 0101 (d0 = 1) while a word is written, so the strobe carries 1, 0, 1, 0 in the order of its UIs, and 0 otherwise |
| drive_en, odt_on | out | 1 each | tx_pod en and odt |
| pu_code, pd_active | out | 6 each | pull-up code, and pd_code while driving or odt_code while terminating |
| tx_delay, rx_delay | out | 9 each | {coarse[4:0], fine[3:0]} of the two delay lines |
| vref_read | out | DQS x 6 | read VREF code of each DQ |
| vref_precharge | out | 1 | vref_dac's pre, high through reset and low from the second rising edge of clk_word after reset ends |
| slicer_trim | out | DQS x 4 x 5 | trim of each slicer, 16 is mid |
| rx_short, loopback | out | 1 each | high during the slicer nulls |
| gate, div_rstb | out | 1 each | read gate ahead of the receive delay line, and rx_div's reset (low holds it) |
| rclk, slicer_q | in | 1, DQS x 4 | rx_div's rph1 and the slicer decisions |
| gated_strobe | in | 1 | the received strobe after the gate, which clocks the gate's count |
| cal_null, cal_up, cal_down | out | 1 each | cal_slice phase selects |
| cal_dac_code, cal_trial | out | 6 each | cal_dac code and the replicas' trial code |
| cal_q | in | 1 | comparator decision, synchronised by two flops |
| dram_command | out | 2 | 1 write burst into the DRAM's FIFO, 2 read of its FIFO, 3 read of its own PRBS7 |
| dram_vref_write, dram_vref, dram_odt | out | 1, 6, 1 | mode-register write, which sets the DRAM's VREF code and its write termination (1 on) together |

While the pull-down is searched, pu_code carries cal_engine's new pull-up code, which the upper replica takes. At every other time it is the selected profile's code.

The VREF registers take their reset codes as soon as reset is asserted, so vref_read carries them throughout reset. vref_precharge is high in reset and two flops clocked by clk_word release it, so it falls on the second rising edge of clk_word after reset ends, one to two cycles after the release. The ctrl harness prints the count of rising edges from reset's release to the fall, that edge included, as ctrl_precharge_release_cycles, from which the transistor lane times pre.

## Registers

Addresses 0x10 to 0x6F belong to the long profile and the same offsets plus 0x80 to the short one. Changing the profile in CONTROL applies that profile's stored codes at once and writes the DRAM's mode registers (see Mode-register writes). Register writes from the host are ignored while busy is high. The per-DQ registers sit at the base address plus the DQ number.

| address | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] profile, [7:4] votes | 0, 15 | selected profile (1 short) and the comparator and slicer decisions a step (0 counts as 1) |
| 0x01 | STATUS | [0] busy, [1] done, [2] trained, [3] overflow | | read only, trained of the selected profile; busy covers the settling wait of a mode-register write |
| 0x02 | FAIL | [7:0] | 0 | read only, flags below, cleared by train |
| 0x03 | CALIBRATION | [5:0] | 31 | read only, the comparator's null code |
| 0x04 | COMMAND | [1:0] command, [8] mode write | | write only, one DRAM command, or a write of the DRAM's mode registers from the selected profile's DRAM_VREF and odt_write with its settling wait |
| 0x05 | LATENCY | [7:4] | 0 | write latency, clk_word cycles from a write command to its first word |
| 0x06 | PATTERN | [6:0] | 0x7F | seed of the written pattern and of the DRAM's pattern as followed by the logic |
| 0x07 | ERRORS | [15:0] | 0 | read only, PRBS7 checker errors of the host's reads, summed over the DQs, cleared by a write |
| 0x08 | TRIM | [19:0] | 16 each | t4..t0 of slicers 0 to 3 of a DQ, five bits each |
| 0x10 | CODES | [5:0] pu, [13:8] pd, [21:16] odt | 32, 32, 32 (short 16, 16, 32) | driver and termination codes |
| 0x11 | TX_DELAY | [8:0] | 0 | transmit delay line |
| 0x12 | RX_DELAY | [8:0] | 0 | receive delay line |
| 0x13 | GATE_DELAY | [3:0] gate, [11:8] read latency | 0, 0 | gate opening after a read command, in UI and in words |
| 0x14 | MODE | [0] odt_read, [1] odt_write, [2] trained | 1, 1, 0 (short 1, 0, 0) | controller termination on reads, DRAM termination on writes |
| 0x15 | DRAM_VREF | [5:0] | 15 (short 30) | DRAM VREF mode-register value, the start of the write VREF walk and its trained result |
| 0x20 | LANE | [5:0] vref_read, [10:8] bit_slip, [13:12] write offset | 20, 0, 0 | per DQ |
| 0x30 | DELAY_EDGES | [8:0] left, [24:16] right | 0 | read eye edges of a DQ in receive delay codes |
| 0x40 | VREF_EDGES | [5:0] low, [13:8] high, [15] floor | 0 | read VREF edges of a DQ; floor is set when the DQ still passed at code 0 and its low edge was taken there |
| 0x50 | WRITE_EDGES | [8:0] left, [24:16] right | 0 | write eye edges of a DQ in transmit delay codes, at the trained DRAM VREF |
| 0x60 | DRAM_EDGES | [5:0] low, [13:8] high | 0 | lowest and highest DRAM VREF codes at which the DQ passes, at the write centre found at the starting VREF |

| FAIL bit | step |
|---|---|
| 0, 1, 2 | comparator null, pull-up, pull-down |
| 3 | slicer nulls |
| 4 | read gate |
| 5 | read eye and read VREF |
| 6 | write eye and DRAM VREF |
| 7 | a step's time-out, set with that step's own flag |

## Transmit and receive

ser8to4 takes a word on each rising edge of clk_word. d1 and d0 launch on the falling edges of clk_q 250 and 750 ps after it (the low and high halves), and d3 and d2 on the rising edges 500 and 1000 ps after it, staged through a falling-edge flop because the edge at 1000 ps meets the next word. The strobe's serialiser is a ninth ser8to4 fed with 0x55 while a word is written, so its edges match the DQ's. A DQ's write offset delays its bits by 0 to 3 UI behind the strobe's framing, so its last bits leave in the word after the last one. drive_en rises with the first word and falls one word after the last, or two words after it when any DQ has a write offset (note "Driver released before a late DQ's last bits").

rx_div's first edge after its reset gives rph0. des4to8 takes q1 and q0 on rph3 and q3 and q2 on the next rph1, and ignores the first rph1, which comes before any rph3. Each second nibble completes a word, which leaves des4to8 before the rph1 edge that completes it so that rx_fifo takes it on that edge: the strobe stops with the burst and gives no later edge. A bit-slip of s makes each word start s bits ahead of the nibble pair. des4to8 is held in reset with rx_div, and rx_fifo takes its words only while the divider runs, from its reset's release to the rph1 that completes the burst's last nibble. Neither depends on the gate, so the last word arrives wherever rx_delay puts it. rx_fifo is read on every clk_word cycle it is not empty.

The read gate and rx_div's reset are described in the next section. odt_on is high from a read command for the read latency and eight words, past the gate's closing and rx_div's reset, and never while driving. During the slicer nulls the gate stays open, rx_div runs, loopback and rx_short are high and the strobe toggles continuously.

The DRAM's own pattern (command 3) is followed in the logic as the DRAM model keeps it: PRBS7 running on from burst to burst, each bit the XOR of the sixth and seventh bits before it, from the seed 0x7F taken as the seven bits before the first burst. Every command 3, from the host or from training, moves the followed pattern on by 16 bits, and a write to PATTERN restarts it at the seed.

## Read gate

read_gate blocks the received strobe ahead of the receive delay line outside a read burst, and holds rx_div and des4to8 in reset between bursts. It opens in the static low part of the read preamble and closes inside the postamble, before the DRAM releases the strobe pads. Two things close it, whichever comes first: a count of the burst's strobe edges, clocked by the strobe that passes the gate, and a deadline in clk_word. The gate only blocks the line. The edges already inside the delay line still run the divider, and rx_div is reset only after the burst's last word has entered rx_fifo.

| state | gate | div_rstb | count | leaves when |
|---|---|---|---|---|
| CLOSED | low | low | held in reset | a read command |
| WAITING | low | low, released in the last word | released | the read latency in words has passed |
| OPEN | high from the opening until the count ends or the deadline | high | counting | the deadline's word has been sent |
| SETTLING | low | high | frozen | three cycles for the serialiser and the synchroniser |
| DRAINING | low | high | ended | rx_div's run has ended, or six cycles |

The opening lies gate_position = 8 x read latency + gate_delay UI after the read command, placed to a quarter word (2 UI) by the clk_q edge that launches it. A third ser8to4 carries the gate's window, and the window is the OR of that serialiser's two outputs that carry the falling and rising clk_q edges. The window's last quarter is held one quarter longer by the output that carries it, which the deadline's count allows for.

The count counts the rising edges of gated_strobe and ends on the falling edge after the ninth, the burst's eighteenth edge (two preamble edges and sixteen data edges). Its end closes the gate at once, with the strobe low in the postamble. Its reset is released a word before the opening, while the gate still blocks the strobe. A count ends only while the window is open, so a falling edge made by the deadline itself doesn't end it.

The deadline is 11 quarters of a clk_word cycle (22 UI, 2.75 cycles) after the opening. It spans the opening's lead over the first strobe edge, the 17 UI from the burst's first edge to its last, and part of the postamble, which the DRAM holds low 4 UI after the last edge (the last bit and one and a half strobe periods) before it releases the pads. At the trained opening, 1 to 3 UI ahead of the first edge, the deadline falls 2 to 4 UI after the last edge and 0 to 2 UI before the release. An opening more than 5 UI ahead of the first edge meets its deadline before the last edge.

A count that has not ended by the deadline never will, since the closed gate passes no more edges. read_gate then resets rx_div and des4to8 three cycles after the deadline, and the read's count is marked as failed. When the count has ended, rx_div runs until its fifth rph1 edge, the one that completes the burst's last nibble (the first completes none), and des4to8's words enter rx_fifo only until then. That end is synchronised to clk_word and resets rx_div. It is bounded by six cycles after the settling.

A gate-training point passes only if its count ended before its deadline and two words arrived. The passing openings run from the first whose deadline comes after the burst's last edge to the last that still sees the first edge. The late end of the run is not reliable. An opening after the first edge has a deadline after the release, and the toggles there can complete its count with misaligned words. Training therefore takes the first passing opening plus 2 UI, which must itself have passed.

| figure | value |
|---|---|
| strobe edges counted | 18, ending on a falling edge |
| deadline | 11 quarters, 22 UI, 2.75 clk_word cycles after the opening |
| opening at the trained point | 1 to 3 UI ahead of the first strobe edge |
| rx_div's reset after a failed count | 3 cycles after the deadline |
| rx_div's reset after a count that ended | when its fifth rph1 has been synchronised, at most 6 cycles after the settling |

The count is safe at both ends of the burst. The first edge it sees is the preamble's rising edge, since its reset is released while the gate is closed and the gate opens in the static low preamble. It ends on the burst's last edge, which falls, and the gate then closes with the strobe low, so the closing cuts no pulse and gives neither the count nor the delay line an edge of its own. The gate in the strobe slice is a plain AND. A gate that opens or closes on a high strobe makes an edge, which the SystemVerilog model carries.

## Calibration and training

A train pulse runs the steps below on the selected profile. A step that fails sets its flag, leaves every register that it would have written as it was, and ends the sequence. Calibration and the read gate store their codes as they end, and the later steps store theirs together once the read VREF has passed. A completed sequence sets the profile's trained bit. Every end of the sequence, passed, failed or timed out, writes the DRAM's mode registers from the profile's registers and waits for them to settle before done rises. A train pulse that arrives during the settling wait of a profile change is held and starts the sequence when the wait ends.

1. The DRAM's mode registers are written from DRAM_VREF and odt_write.
2. cal_engine nulls the comparator, searches the pull-up against ZQ and the pull-down against the new pull-up, as described in the calibration datasheet, then nulls every slicer. Each slicer's trim runs its own five-bit search in step with the others, with rx_short and loopback high, two decisions a slicer from each received word (word bit j is slicer j mod 4), votes words a step after eight words for the trim to settle, and ends on the nearer of k and k + 1 by the vote counts. A slicer that ends on code 0 or 31 or sees no flip, or 64 cycles without a word, fails the nulls and no trim is changed. On success the long profile takes the codes as found, the short profile the pull-up and pull-down codes halved with halves rounded up, and both profiles take the long pull-down code as odt_code.
3. The read gate is swept over read latency and UI from 0 to 126 UI in steps of 2 UI, with one read of the DRAM's pattern at each. A point passes when its count of strobe edges ended before its deadline and two words arrived. The passing openings form one run, and the sweep ends at the first opening that fails after it. The first passing opening plus 2 UI is taken, which places the gate in the static preamble 1 to 3 UI ahead of the first strobe edge (section Read gate). No passing opening, a run of one opening, a first one at 0 or a last one at the end of the sweep fails.
4. The receive delay is swept in steps of 4 codes with one pattern read at each, at the read VREF codes that the profile holds. A DQ passes when its 16 bits equal the pattern with bit 0 on rph0. At any later alignment the burst's last bits fall after the strobe's last edge. The widest run of codes over which every DQ passes is kept and its middle becomes rx_delay. Each DQ's edges are then walked out from the middle. A run that touches code 0 or the end of the sweep, or an edge walk that reaches either end, fails.
5. The transmit delay is swept in steps of 4 codes, each code with a write of the written pattern into the DRAM's FIFO and a read of it back. A DQ passes when the read back equals the pattern at the read's alignment or up to 3 bits later, which is a DRAM capture late by as many UI. The widest run at one such lateness for every DQ is kept, its middle becomes tx_delay, each DQ's lateness becomes its write offset, and the edges are walked as in read training.
6. At that write centre the VREF burst is written into the DRAM's FIFO and read back, and every DQ must return all 16 bits (state DRAM_CHECK). The DRAM's VREF mode register is then walked up and down from DRAM_VREF in steps of one code (states DRAM_UP and DRAM_DOWN). Each step writes the mode register, waits for the DRAM's VREF to settle, and writes two VREF bursts, each read back, and a DQ passes the step when both return whole. The walk down starts with a write of the starting code again, a jump from the top of the walk up with its own wait. Each DQ's lowest and highest passing codes are its write VREF edges. The middle of the range that every DQ passes is written into the mode register, and after the settling wait the transmit delay is swept and its edges walked once more at that VREF, as in step 5, with the write offsets found again. A DQ still passing at code 0 or 63, or any DQ failing at the starting code, fails the step.
7. The VREF burst, the PRBS7 burst from seed 0x2D (1011010110111101 in wire order), is written into the DRAM's FIFO and read back, and every DQ must return all 16 bits. Each DQ's read VREF is then walked up and down from its present code in steps of one code, two reads of the VREF burst a step, and set to the middle of its own passing range, which absorbs that DQ's chain offset. A DQ still passing at code 63 fails the step. A DQ still passing at code 0 takes code 0 as its low edge, as the next section explains, and fails the step only when its high edge lies below code 10. A failure sets the read flag.

Every VREF step reads the same bits, so a DQ's edges are those of the VREF burst and move with its chain offset as a whole. A walk on the DRAM's running pattern judged each step on other bursts, and a step that missed the worst one moved the edge out (note "Read VREF walked on bursts that missed the worst zero"). Of the 127 bursts that the running pattern gives, the VREF burst has the highest zero on the model's long channel at tt, a zero after ten ones in fourteen bits with a one after it, and its first one, after the idle bus and before a zero, is as low as any. Its eye is therefore the eye of the running pattern on that channel. A trial that logged the slicer input of every bit over 254 reads of the running pattern at the trained receive delay, on the long profile with the tables of each corner in the results, gave the same low and high VREF edges as training at every corner.

A training read ends two cycles after its second word, and waits out a window of 24 cycles plus the read latency only when a word is missing. A third word from a burst would then arrive in the next read and fail it.

A DRAM's VREF follows a mode-register write through a lag. It settles within 100 ns of a step of one code and within 250 ns of a larger step, the short and long VREF times of an LPDDR4-class part, settled meaning within a tenth of a code of its code. After each write of the walk, train_seq therefore sends no write command for 100 clk_word cycles when the code moved by one and 256 when it moved by more, and a write that leaves the code as it was has no wait. The DRAM samples the first bit later still, after the write latency and the launch. The jump to the middle code waits in MODE_WAIT, whose 256 cycles put the next write command 258 cycles after the DRAM took the mode register. The write at the start of a training needs no wait, since calibration and read training come before any write burst.

The walk judges each code with the DRAM's VREF within a tenth of a code of it, from below on the way up and from above on the way down. A DQ's stored edge can then lie one code outside the eye that a settled VREF gives, where the eye's edge lies less than a tenth of a code beyond a code. On the model's long channel at tt every DQ's low edge is stored at code 4 with the DRAM model's lag on (bench logic at commit 50adb92), against 5 on a DRAM that settled at once (bench logic at commit 68c13d8), and the trained VREF is 13 either way (note "DRAM VREF walk judged codes before the DRAM's VREF settled").

Each step has a time-out in clk_word cycles sized from its worst case: 16384 for calibration, 66 bursts for the gate, 130 bursts for a sweep or an edge walk and 132 reads for a read VREF walk, at 70 cycles a burst, and 13,513 for each direction of the DRAM VREF walk. MODE_WRITE and MODE_WAIT are counted and have no time-out.

The DRAM VREF walk's limit includes its waits. Its longest case runs up from code 0 and fails at 63, 63 steps of 214 cycles each. A step is its write, its wait of 100 cycles, the cycle that launches its first burst, and two writes with their read backs, each of 55 cycles at write and read latencies of 15 and a cycle of hand-over. A read back's second word arrives at most 9 cycles after the read latency. It arrived 8 or 9 cycles after it on the model at each of the eight gate positions that a DRAM latency within one word gives, and 8 cycles after it on the timing stand-in at read latency 15. Only the walk's last step can lose its words and wait out the window, which adds 30 cycles. A walk down starts with a jump whose wait is at most 256 cycles and has at most 61 steps, so it ends sooner. The timing stand-in runs the longest walk at latencies of 15 within the limit, and a limit one step short times it out.

| state | what it does | ends |
|---|---|---|
| DRAM_CHECK | writes the VREF burst at the first write centre and the starting DRAM VREF and reads it back | DRAM_UP when every DQ returns it whole, otherwise a write failure |
| DRAM_UP, DRAM_DOWN | steps the mode register one code a step from DRAM_VREF, waits 100 cycles after each step's write and 256 after the jump back to DRAM_VREF, two writes and read backs a step, and records each DQ's last passing code | DRAM_DOWN, then the middle written and WRITE_SWEEP after the settling wait; a DQ passing at code 63 or 0 is a write failure |
| MODE_WRITE | writes the mode registers from the selected profile's DRAM_VREF and odt_write, one cycle after the last register store | MODE_WAIT |
| MODE_WAIT | holds busy for 256 cycles while the DRAM's VREF settles | FINISH at the end of a training, IDLE after a profile change or a host mode write, WRITE_SWEEP after the DRAM VREF walk |

## Mode-register writes

The DRAM's VREF and write termination mode registers are written together by one pulse of dram_vref_write, with dram_vref and dram_odt as their values. train_seq makes every such write. It writes them from the selected profile's DRAM_VREF and odt_write at the start of a training, at every end of a training (passed, failed or timed out), on a change of the profile in CONTROL, and on a host mode write (COMMAND bit 8). Each of the last three is followed by a wait of 256 clk_word cycles with busy high, sized for a DRAM whose VREF settles within 250 ns of a mode-register write of any step. The DRAM VREF walk also writes them at each of its steps, with the waits given under Calibration and training. The settling times of 100 and 250 ns are design assumptions for an LPDDR4-class part, not taken from one DRAM's datasheet. The DRAM model's VREF follows its mode register through a lag that meets them exactly (DRAM bench model, section VREF settling). The DRAM therefore never decides a write against another profile's level, and a failed walk leaves the DRAM on the profile's stored code. A profile that has been trained needs no retraining after a change. During the wait the slice keeps the selected profile's codes, host register writes and DRAM commands are ignored, and the host polls STATUS busy before its next write.

The DRAM model takes its write termination only from this write. Its step tables hold the long channel terminated and the short one open, so termination can't be chosen apart from the channel, which the model takes from the plusarg +channel. The model stops with $fatal on any write whose termination mode register does not match the channel, and on any write before the register is first written.

## Read VREF below the DAC's range

A read is terminated by the controller's pull-down, so the read low rests at the ground and lies 10 codes below vref_dac's lowest code (10 % of VDDQ, 1 % a code). On the short channel little intersymbol interference lifts it, and every DQ still reads right at code 0. The low edge then lies between code -10 and code 0, and the walk can't reach it.

Training takes code 0 as the low edge, sets the floor bit of that DQ's VREF_EDGES, and sets VREF to half the high edge. The true centre then lies at most 5 codes below the chosen code, and the margin to the low edge is at least as large as the margin to the high edge. The choice needs a high edge at code 10 or above, so that the chosen code sits at least 5 codes (35 mV at the pad) below the high edge. Below that, the eye is treated as clipped and the read step fails, because the DAC can't place VREF in an eye that low with a known margin. The high end has no such floor, since a read high depends on the drive, the termination and the channel, so a DQ still passing at code 63 fails the step as before. The low edge register reads 0 and the floor bit 1 for a DQ whose low edge was taken at the floor. A sweep of either delay with no passing code, a delay eye clipped at either end of its line, and a read VREF eye clipped at code 63 set their fail flags.

## Verification

| test | what it checks | command |
|---|---|---|
| prbs7 | the generator against a reference of the polynomial from two seeds, its period of 127 words, no error on a clean stream, exactly 3 errors for one wrong bit, 24 for three stuck-low words | `python3 -m pytest tests/test_rtl_prbs7.py` |
| ser8to4 and des4to8 | every mux window holds its bit, bit 0 first, swapped pairs rejected, words start exactly s bits earlier at slip s | `python3 -m pytest tests/test_rtl_ser_des.py` |
| rx_fifo | order and no loss with the writer at, below and above 500 ps, one-bit Gray steps, overflow on the fifth word with the reader stopped | `python3 -m pytest tests/test_rtl_rx_fifo.py` |
| read_gate | read_gate, des4to8 and rx_fifo around a strobe with six toggles after the release: exactly the burst's two words at 100, 300 and 700 ps of delay line, the gate closed on the 18th edge 4 UI before the release; a burst short of its last edge closed on the deadline 22 UI after the opening and the point failed; an opening 6.5 UI early cut to one word; a missing argument or a garbled figure fails | `python3 -m pytest tests/test_rtl_read_gate.py` |
| regs | reset values, both profiles, trims, trained bit, command pulse, the VREF floor bit and DRAM VREF edges of each profile, addresses past the DQs | `python3 -m pytest tests/test_rtl_regs.py` |
| cal_engine | the cases of tests/cases/cal_engine.txt, the slicer nulls against eight known offsets, a stuck slicer and no words | `python3 -m pytest tests/test_cal_engine.py tests/test_rtl_cal_slicers.py` |
| train_seq | dunstrobe_ctrl trained on a timing stand-in with known skews and offsets, which trains a write offset of 3 UI, with and without a spurious strobe edge, with a zero lifted 10 mV for each one among the four bits before it, where each DQ's VREF edges must be those of the VREF burst, with a silent DRAM, with a calibration that never ends, which must time out, and with one DQ's chain offset at -60, -230 and +300 mV, of which only the first may train (low edge at code 0, floor bit set). The stand-in's DRAM decides writes against its VREF mode register on a hand-built write eye of known levels whose centre in time tilts with VREF, so each DQ's DRAM VREF edges, the trained code, the first write centre and its move at the trained VREF are known exactly; a DQ's write eye run below code 0 or above code 63, and a write channel with no eye, must fail the write step with every code kept and the mode register back at DRAM_VREF. The first write burst after every mode-register write that moves the DRAM's VREF must come 100 ns or more after a step of one code and 250 ns or more after a larger one. The longest DRAM VREF walk, every DQ passing from code 0 to 62 from a start at code 0 with write latency 15 and a trained read latency of 15, must end within its limit and then fail the write step as an eye clipped at code 0 (FAIL 0x40), and with a limit one step short it must time out (FAIL 0xC0). A figure missing or garbled in the bench's print-out fails the test | `python3 -m pytest tests/test_rtl_train.py` |
| reset | no unknown output in or after reset, vref_precharge high in reset and falling on the second rising edge of clk_word after it, exactly one unknown output counted when one is planted (`+plant_unknown`), and both release checks failed by a precharge forced high after reset (`+plant_precharge`). The counts without a plant are bench logic's figures | `python3 -m pytest tests/test_rtl_dunstrobe_ctrl.py` |
| synthesis | every module through yosys (read_slang, synth) with no latch, warning or error | `python3 -m pytest tests/test_rtl_synthesis.py` |
| DRAM VREF waits | the deliberate test bug tests/faults/train_seq_no_vref_wait.patch, which sends each walk step's first write command two cycles after its mode-register write, applies cleanly with `patch -p1` to a copy of rtl/, model/ and bench/, and there bench logic's lagged case (`+lag_comparison`, long profile) must fail with another trained DRAM VREF or a fail flag | `python3 -m pytest tests/test_rtl_vref_wait_fault.py` |

Bench logic (`python3 bench/logic.py --corner tt --folder F`) closes the loops around the SystemVerilog model (model/dunstrobe_model.sv) on the committed typical tables and runs the reset test. Each of its two simulations first trains its profile with the DRAM model's VREF lag off (the model variable vref_lag, which only this case clears), from the registers as they were, then writes those registers back and trains again with the lag on, which every later case keeps. The two trainings must give the same DRAM VREF, and with +lag_comparison a simulation ends there. The first simulation trains the long profile and checks the slicers' residual offsets against the model's own offsets (8 mV each), then writes, reads, idles and reads the DRAM's pattern, moves the transmit delay 8 codes either way, and moves it over one strobe period while reading the pattern. It then checks the read gate. At both ends of the passing receive window (the highest left and lowest right delay edge of the eight DQs) and at the trained code, each read must return its two words exactly, its count must end first, the gate must close before the release reaches it, the toggles after the release must be blocked, rx_div must give five rph1 edges and be reset after the last FIFO write. Openings 4 UI early and 40 UI late (after the burst) must close on the deadline with rx_div reset within six cycles, an opening 4 UI late must not deliver the burst, and a read at the trained gate after each must be whole. A burst short of its last strobe edge (the model's missing_edges) must close on the deadline before the release, and gate training on it must fail (FAIL 0x10) with the gate register kept. It then fails five calibrations after the good one (ZQ open, 0 ohm and 30 ohm, comparator stuck high and low), each of which must end with its flags, the earlier codes of both profiles and the selects released. It retrains with a spurious strobe edge before every preamble and a chain offset of 6d - 20 mV on DQ d, where each DQ's read VREF must move from its nominal code by its offset within 1.5 codes, and repeats the data checks. After the first training it checks the DRAM VREF. The trained code must be the middle of the range that every DQ passes. At the walk's own transmit delay and write offsets, the host writes the VREF burst at each DQ's edges and one code outside them. Each DQ must fail one code outside its stored edges with the DRAM's VREF settled, and pass at them with the VREF settled or, where it fails there, with the VREF a tenth of a code toward the side from which the walk came (the model's vref_offset_mv), as the walk judged it. The bench prints how many edges needed that tenth. The host then sweeps the transmit delay over the whole line at the trained VREF, and the trained tx_delay must lie within 4 codes of the middle of the widest passing run. It then retrains with the DRAM's write input left open (the model's write_open) and with the DRAM's VREF reading high by 3 codes more than the lowest write VREF edge (vref_offset_mv), so that its eye runs past code 0. Each must fail the write step (0x40) with the transmit and receive delays, DRAM_VREF and the read VREF kept and the DRAM's mode registers equal to the profile's. Last it moves the model to the short channel, selects the short profile, trains it and checks its DRAM VREF as above, switches to the long profile and back to the short one with no retraining, and writes and reads after each switch with every word right. Each switch must hold busy for at least 250 cycles and leave the DRAM's VREF and termination mode registers equal to the profile's, and the short traffic checks the codes at the slice. A second simulation of the same bench runs the model on the short channel (+channel=short). It trains the short profile without and with the lag, checks its DRAM VREF as the first simulation does, checks that at least one DQ takes its low VREF edge at code 0 with a high edge at code 10 or above and that every DQ's VREF lies halfway between its edges, and writes and reads the DRAM. It then retrains with DQ 2 started at VREF code 2 and a chain offset of -210 mV, which puts its high edge near code 5, and the read step must fail with the short profile's receive delay and that DQ's VREF left as they were. The DRAM gives no strobe in any calibration, so the slicer nulls run from the loopback alone. The bench sets the model's ZQ resistor, comparator state, spurious edge, chain offsets, open write input, DRAM VREF offset and lag and channel (select_channel) through the model variables that its plusargs set, so that one simulation holds every case. It prints the checks and failures of both simulations and of the reset test's precharge checks, reset_unknowns, the precharge's release in clk_word edges, each profile's trained DRAM VREF with the lag off and on, the training time with the lag off, the first training's time with the lag on each channel and the time of each of its steps (calibration, gate, read eye, write eye, DRAM VREF walk with its jump to the middle code, read VREF, and the rest), and the CPU seconds of its simulations, and exits non-zero when a simulation stops before its totals. The fault tests/faults/cal_engine_inverted_pulldown_sense.patch inverts the comparator sense of the pull-down search.

## Results

Simulation of the RTL in Icarus Verilog 13 around the model. Bench logic runs on the committed typical tables and has no process corner of its own. Its figures come from `python3 bench/logic.py --folder F` at commit 50adb92, on the noiseless model with the DRAM's VREF lag on unless a row says otherwise. Training of eight DQs there takes 18.47 us on the long profile and 21.69 us on the short one, within the architecture's budget of 25 us on one profile and its stretch of 30 us. The DRAM VREF walk's waits add 2.38 us and 4.02 us to the 16.10 and 17.68 us that bench logic gave at commit 68c13d8, before the walk waited.

The rows marked ctrl harness come from model/ctrl_harness.sv, which trains the selected profile, checks 64 reads of the DRAM's pattern and then writes and reads back 16 host bursts, with the model's noise. They were run by bench model's train() inside the lane runs at commit 04ca931 (`python3 bench/lane.py --corner X --folder F`, schematic tables, wires 1), before the DRAM VREF walk waited and before the DRAM model's VREF lagged, so their training times lack the waits.

| figure | long profile | short profile | run |
|---|---|---|---|
| checks | 2425 | 326 | bench logic |
| failed checks | 0 | 0 | bench logic |
| training time, eight DQs, fifteen votes a step | 18.47 us | 21.69 us | bench logic |
| DRAM VREF walk within that training, with its jump to the middle code | 3.79 us | 6.95 us | bench logic |
| training time with the DRAM's lag off | 18.27 us | 21.94 us | bench logic |
| fail flags after training | 0 | 0 | bench logic |
| pull-up and pull-down codes | 31, 31 | 16, 16 | bench logic |
| rx_delay, tx_delay | 168, 142 | 180, 146 | bench logic |
| tx_delay at the starting DRAM VREF | 140 | 168 | bench logic |
| DRAM VREF, starting | 15 | 30 | bench logic |
| DRAM VREF trained with the DRAM's lag off and on | 13, 13 | 40, 40 | bench logic |
| DRAM VREF low and high edges, every DQ | 4 and 22 | 21 and 59 | bench logic |
| DRAM VREF edges that pass only with the VREF a tenth of a code toward the walk's side | 8 of 16 | 0 of 16 | bench logic |
| write edges, every DQ | 90 and 194 | 106 and 190 | bench logic |
| widest host write run at the trained VREF | 88 to 192 | 104 to 188 | bench logic |
| gate | 4 words and 6 UI | 4 words and 4 UI | bench logic |
| read VREF low and high edges, every DQ | 10 and 24 | 0 and 35 (floor bit set on all eight DQs) | bench logic |
| read VREF, every DQ | 17 | 17 | bench logic |
| worst slicer residual after the nulls | 2.87 mV | 2.87 mV | bench logic |
| read VREF, DQ 0 to 7 at 6d - 20 mV with a spurious strobe edge | 14, 15, 16, 16, 17, 18, 19, 20 | | bench logic |
| fail flags, write input open and DRAM VREF eye past code 0 | 0x40, 0x40 | | bench logic |
| busy after a profile change | 258 cycles | | bench logic |
| fail flags, DQ 2 at -210 mV from VREF code 2 | | 0x20 | bench logic |
| gate closed by its count ahead of the release, at the gate | 499 ps | | bench logic |
| last FIFO write after the gate closed, receive codes 136, 168 and 212 | 302, 332 and 372 ps | | bench logic |
| fail flags, burst short of its last strobe edge | 0x10 | | bench logic |

| figure | result | run |
|---|---|---|
| unknown outputs after reset | 0 | bench logic |
| vref_precharge's fall, in rising edges of clk_word after reset's release | 2 | bench logic |
| precharge checks of the reset test, and their failures | 3, 0 | bench logic |
| fail flags: ZQ open, 0 ohm, 30 ohm | 0x06 each | bench logic |
| fail flags: comparator stuck high, low | 0x07 each | bench logic |
| CPU time of both simulations and the reset test | 157 s | bench logic |

| tables | long: training, rx_delay, tx_delay, write offset, DRAM VREF | short: training, rx_delay, tx_delay, write offset, DRAM VREF | fail flags | read errors of 8192, each profile | write errors of 2048, each profile | run |
|---|---|---|---|---|---|---|
| tt | 16.16 us, 172, 142, 1, 13 | 17.71 us, 180, 422, 3, 40 | 0, 0 | 0, 0 | 0, 0 | ctrl harness |
| ss | 15.52 us, 84, 88, 1, 13 | 17.04 us, 92, 90, 1, 39 | 0, 0 | 0, 0 | 0, 0 | ctrl harness |
| ff | 16.83 us, 264, 200, 1, 13 | 18.22 us, 274, 382, 2, 40 | 0, 0 | 0, 0 | 0, 0 | ctrl harness |

The short profile's tx_delay at tt and ff lies one or two UI along the delay line from its write centre at the starting VREF, because after the DRAM VREF walk the widest passing run is found at another write offset.

## Limitations

Read training keeps a bit-slip of 0 on every DQ. A read burst's 18 strobe edges fill exactly four nibbles from its first preamble edge, so a DQ at any other word alignment loses bits at one end of the burst and fails the read step. A DQ s UI late needs a third nibble pair, eight strobe edges after the burst, with the gate open for them and its words taken one word later than the other DQs'. A DQ s UI early needs s more toggling preamble edges with the gate opened ahead of them. The DRAM model gives neither, so no bench case has an alignment other than 0 (note "Read word alignment other than 0 loses bits of a burst").

The VREF burst was chosen as the worst of the running pattern's 127 bursts on the model's long channel at tt, and gives the running pattern's VREF edges at every corner run. A channel whose worst zero follows the pattern's longest run of ones rather than a dense run with a one after it would have another worst burst, and the trained VREF would then centre an eye a little wider at its low edge than that of the running pattern.

The read gate counts exactly the 18 edges of a burst with a static postamble. A DRAM with a toggling postamble, or a bit-slip that needs edges after the burst, needs the count raised with it. A gate-training point after the first strobe edge has its deadline after the release, where the toggles can complete its count with misaligned words (bench logic's opening 4 UI late returned two counted words, not the burst's), so training takes the run from its early end.

The bench trains with fifteen votes a step on a noiseless model, so the votes' effect on noisy decisions is not exercised. The DRAM VREF walk waits the short VREF time after each one-code step, so it judges each code within a tenth of a code of its level, and a stored edge can lie a code outside the settled eye. A DRAM whose VREF settles more slowly than the LPDDR4-class times needs longer waits. The walk's time-out holds a second word that returns at most 9 cycles after the read latency, as measured on the model and the stand-in. The write VREF edges are found at the write centre of the starting VREF, and the trained tx_delay may take another write offset (3 on the short profile at tt), at which the edges are not measured again. The gate has a resolution of 2 UI, the delay sweeps of 4 codes. Bench logic runs the typical tables only, and the corners' tables were run through the ctrl harness alone.
