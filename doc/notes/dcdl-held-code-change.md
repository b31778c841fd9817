# dcdl code changes with the input held

The datasheet claimed that a code change does not disturb a held input at either level, but no run had covered it. A deck that holds the line's input at one level and steps the coarse code through nine changes, 1 ns apart ((0, 0), (1, 0), (2, 0), (8, 0), (31, 0), (16, 0), (0, 0), (15, 0), (7, 0), (31, 0)), was run at tt with single wires and at ss with wires doubled. With the input held low the output stayed at 0.0 mV through every change at both corners. With the input held high the change from (7, 0) to (31, 0) pulled the output from 700 mV down to -9.5 mV at tt and from 665 mV to -6.8 mV at ss, a full pulse, while the other eight changes left it at the rail. A second deck at tt held the input high and stepped the fine code through 0, 15, 0, 8, 7 and 0 at coarse code 3, and the output moved by 7.4 mV at most.

The cause of the pulse is not yet found. The change from 7 to 31 raises c3 and c4 together and moves the controls of elements 7 to 30 through two predecode levels, and a control that dips low for a moment is held low for hundreds of picoseconds by its slow fall, which cuts the return path. The next step is to record the controls of elements 7 to 30 across that change and to check whether the predecode can dip a pass control.

The read gate holds the receive line's input high while it is closed, and rx_div is in reset then, so a pulse there reaches no state. The transmit line and any gate that holds the input low see no pulse. The decks and their results are in the held_* and heldfine_* folders of the dcdl run folder.
