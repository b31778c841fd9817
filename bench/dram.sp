.subckt dram dq dqs_t dqs_c term drive dq_level dqs_t_level dqs_c_level rterm=60 rdrive=40 cpad=200f

* pad capacitance
Cpad_dq dq 0 {cpad}
Cpad_dqs_t dqs_t 0 {cpad}
Cpad_dqs_c dqs_c 0 {cpad}

* switched ground termination
* Each leg is a conductance of v(term)/rterm, so a 0 to 1 V ramp on term is the switching time.
Bterm_dq dq 0 i=v(dq)*v(term)/{rterm}
Bterm_dqs_t dqs_t 0 i=v(dqs_t)*v(term)/{rterm}
Bterm_dqs_c dqs_c 0 i=v(dqs_c)*v(term)/{rterm}

* read driver
* A pseudo-open-drain leg pair is exactly a source at the level behind rdrive, so it is drawn that way and v(drive) from 0 to 1 V takes it out of high impedance.
Bdrive_dq 0 dq i=(v(dq_level)-v(dq))*v(drive)/{rdrive}
Bdrive_dqs_t 0 dqs_t i=(v(dqs_t_level)-v(dqs_t))*v(drive)/{rdrive}
Bdrive_dqs_c 0 dqs_c i=(v(dqs_c_level)-v(dqs_c))*v(drive)/{rdrive}

.ends dram
