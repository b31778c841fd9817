# dcdl operating point

The DC operating point of a deck holding dcdl did not converge. Gmin stepping, source stepping and the transient operating point all failed, and every node came back as NaN, although each gate of the block converged on its own and the line alone converged when its element controls were tied to the rails. The decoder and its 62 control gates leave many stack nodes between two off FinFETs, and with the BSIM-CMG model the Newton iteration over the whole block diverges. A run with rshunt of 10 Gohm and 300 iterations converged after 69 s for one instance, which costs more than the transient it precedes. Decks that hold dcdl therefore start with uic and ramp the supply from zero over 20 ps, and the first clock edge comes 250 ps later, by which time every control has settled. The runs that showed it are the operating-point trials in the dcdl run folder (one instance, all codes zero, at tt).
