# dcdl first edge after idle

The first bench dcdl run at tt reported 16.2 to 18.2 fine steps a coarse step and boundary steps of 2.4 ps, against 16.2 and 1.1 ps from the fine sweep. The first edge after an idle input came out about 1.2 ps later than the edges after it. The cause was the keeper resistors of the fine units, 200 kohm a unit, which held each disconnected unit at the idle level of the fine node and so fought the first transition of the fine node through 13 kohm in all at fine code 0. The keepers were raised to 2 Mohm a unit, which keeps the held-input protection (a unit settles to the idle level within about 10 ns of the last edge) and cuts the pull on the first edge tenfold. The run that showed it is bench dcdl at tt with single wires, before and after the change.
