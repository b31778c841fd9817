# dcdl coarse code settling

The plan asks that a code change settle within one strobe period. The fine stage does, since its keepers park each unit at a rail, but the coarse controls do not. Every control gate falls through a 60 kohm footer so that an element passes through the state with both controls high, and at ss with wires doubled the turn control of element 8 falls with a time constant of about 230 ps. It is at 0.30 V 350 ps after a change from code 8 to 9 and at 0.10 V after 600 ps, and an edge that meets it at 0.30 V is 0.9 ps late. Bench dcdl therefore lets 650 ps pass between a coarse change and the arrival of the first measured edge at the changed element, which is about two and a half strobe periods.

In use the codes change between bursts, so the line has settled before the next burst starts. A smaller footer would settle faster, but the falling control must still outlast the rising one, which rises about 100 to 150 ps after the change at the same corner. The next attempt is a footer of about 30 kohm checked with a coarse change while the input is held, which no run has yet covered.
