# Read word alignment other than 0 loses bits of a burst

Read training stores a bit-slip of 0 on every DQ, on the model at every corner run and on the timing stand-in. A case with another alignment could not be built on the model, and the cause lies in the burst's framing rather than in the search.

A read burst gives 16 data edges and two preamble edges, and the gate opens in the static preamble, so rph0 is the first preamble edge. des4to8 completes a nibble on an rph1 that follows an rph3, which uses all 18 edges for four nibbles. A DQ sampled s UI late holds its last s bits in a fifth nibble that no edge completes. A DQ sampled s UI early had its first s bits on the bus before the first edge after the gate. Either way the burst loses s bits, and des4to8's bit-slip, which starts each word up to seven bits ahead of its nibble pair, can't bring them back. Training therefore accepts a DQ only where its 16 bits match at shift 0, and a DQ at any other alignment fails the read step rather than storing a slip.

A bit-slip other than 0 needs strobe edges beyond the burst. A DQ s UI late needs eight more edges after the burst for a third nibble pair, and a DQ s UI early needs s more preamble edges with the gate opened ahead of them. The DRAM model gives neither, and it has no skew between one DQ and the strobe, so the bench can't place a DQ off the common framing. A per-DQ read skew and a toggling preamble or postamble in the DRAM model would allow such a case.

A trial moved DQ 3's read data 1 UI late, and then 1 UI early, in a copy of the DRAM model, as a board skew would, and ran the ctrl harness on the typical tables. Both runs set the read flag (FAIL 0x20) in the receive delay sweep after 3.51 us, with no code at which DQ 3 and the other DQs passed together. A late DQ's last bit is sampled by the burst's seventeenth strobe edge, but des4to8 completes only four nibbles, and a bit-slip of 7 takes that DQ's words one nibble pair later, which needs eight strobe edges after the burst. The model's DRAM drives a static postamble, so the trial's plusarg was not kept and bench logic has no case with a bit-slip other than 0.
