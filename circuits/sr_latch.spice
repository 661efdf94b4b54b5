* sr_latch: set-reset latch after the comparator, q high after outn falls
.subckt sr_latch s_n r_n q qb vdd vss

* input inverters
* Each comparator output sees only an inverter gate, whose capacitance is the same whatever
* the latch holds. A NAND input's capacitance follows the stored state and gave the comparator
* about 2 mV of hysteresis.
* Skewed towards the PMOS, so that the inverter answers early on a falling input. It trips at
* 0.52 to 0.55 vdd over the corners and stays below 0.1 vdd until its input is under 0.54 to
* 0.61 vdd, clear of the 0.62 to 0.69 vdd to which both comparator outputs sag before one of
* them regenerates.
xsetn set s_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsetp set s_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xresetn reset r_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xresetp reset r_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* NOR pair, q drives the logic's sg13g2_buf_4
* Pull-downs on the inverters (0.7u): they start the flip. The cross-coupled pull-downs only
* hold a low output, so they are small (0.2u) and load the other output little. At 0.5u the
* set delay was 16 ps longer at ss, -40 C.
* The PMOS stacks (1u each) raise q into the buffer; wider ones load the inverters more than
* they gain.
xqn1 q reset vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xqn2 q qb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xqp1 qstack reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xqp2 q qb qstack vdd sg13_lv_pmos w=1u l=0.13u ng=1
xqbn1 qb set vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xqbn2 qb q vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xqbp1 qbstack set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xqbp2 qb q qbstack vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sr_latch
