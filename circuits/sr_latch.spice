* sr_latch: set-reset latch after the comparator, q high after outn falls
.subckt sr_latch s_n r_n q qb vdd vss

* input inverters
* Each comparator output sees only an inverter gate, whose capacitance is the same whatever
* the latch holds. A NAND input's capacitance follows the stored state and gave the comparator
* about 2 mV of hysteresis. The inverters trip at vdd/2, below the common drop of both outputs
* before the comparator regenerates (about 0.65 vdd at ss, -40 C).
xsetn set s_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsetp set s_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xresetn reset r_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xresetp reset r_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* NOR pair, q drives a kit buffer
xqn1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xqp1 qstack reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xqp2 q qb qstack vdd sg13_lv_pmos w=1u l=0.13u ng=1
xqbn1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xqbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xqbp1 qbstack set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xqbp2 qb q qbstack vdd sg13_lv_pmos w=1u l=0.13u ng=1

* estimated wire loads
* inputs: the route from the comparator outputs beside the latch
cw_s_n s_n vss 1.5f
cw_r_n r_n vss 1.5f
cw_set set vss 0.5f
cw_reset reset vss 0.5f
* q also runs to the logic's input buffer
cw_q q vss 1f
cw_qb qb vss 0.5f
.ends sr_latch
