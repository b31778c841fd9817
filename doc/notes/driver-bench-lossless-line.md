# Lossless line in the driver bench

The first long-profile driver bench stood in for the long channel with ngspice's lossless line (T element, 50 ohm, 268 ps) and passed at tt. At ss it stopped at 3.26 ns and at ff at 2.75 ns with "Timestep too small", naming the branch of a static code source, and a 1 gigaohm node shunt did not move the failure. The same ss deck with channel_strobe in place of the T element ran through the same time with the same CPU time. The bench now uses channel_strobe for the long profile and channel_short for the short profile, and holds no T element.
