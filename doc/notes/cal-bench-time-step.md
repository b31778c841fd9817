# Calibration bench time step

The closed loop of bench cal first ran at the usual 1 ps maximum step and reached only 13 ns of its 135 ns in five CPU minutes, because each of its 600 BSIM-CMG devices is evaluated at every step. The loop was moved to a 10 ps maximum step. The residual deck, the slice held in its pull-up phase with the ZQ pin ramped by a source, stopped at tt with a time step too small on the clock input at 10 ps and converges at 5 ps, so it runs there. The loop deck later stopped on "timestep too small" at 14 to 32 ns at tt once the kit cells for benches set rshunt, and without rshunt it ran to its end. The first landing's ff run was made at 5 ps.

After the reference select of cal_slice moved to NOR(up, down), the loop stopped again at tt at 37.1 ns, and gear integration moved the stop to 61.1 ns. Both stops fell about 85 ps after a comparator clock edge, while q rose. The nodes that moved fastest in the last accepted steps all belonged to the kit INVx1 that loaded q, whose output fell from 0.73 to 0.20 V in one 10 ps step across an extracted network of resistors down to 0.03 ohm. With that load replaced by an inverter of the same fins netlisted by hand, the loop ran past both points.

Once the bench clock started high (see the note on the calibration loop at ff), the loop with wires doubled stopped at tt at 28.6 ns and at ff at 49.0 ns. Here the fastest nodes were the comparator's own latch and integration nodes, 60 ps into an evaluation with the inputs 5 mV apart, where latch_p and latch_n fell together before they parted. The log of every loop run says that XSPICE reduces trtol to 1 for a deck with A devices, which makes the truncation error test seven times tighter than ngspice's default. The same tt deck passed the failing point with `option xtrtol=7`, which restores the default for the A devices, at 20 CPU s to 32 ns against 36 s at a 5 ps step, and with gear integration at 22 s. A regenerating latch grows with a time constant of a few picoseconds, and the tightened test rejected step after step there. The loop now sets xtrtol to 7 and keeps the 10 ps step at every corner and wire load. Its codes at tt and ff with wires 1 are the same as at the first landing, where the ff run was made at 5 ps.

After tx_pod's falling-edge PMOS stacks were widened, the tt loop at 10 ps stopped on a time step too small at 100.6 ns, late in the pull-down search. Gear integration carried tt to its end but stopped ff at 5.0 ns. At a 5 ps step the loop ran to its end at tt, ss and ff with the same codes and impedances as before (31/31, 40/39 and 25/26; 61.03/61.34, 60.76/60.41 and 61.08/60.24 ohm) at 225 to 232 CPU s a corner against about 150 s, so the loop now runs at 5 ps. `python3 bench/cal.py --corner C --max-step 5e-12`, schematic, wires 1.
