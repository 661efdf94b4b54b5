* sr_latch: NAND set-reset latch after the comparator
.subckt sr_latch s_n r_n q qb vdd vss
* q side
xmp1 q s_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn1 q s_n x1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn2 x1 qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* qb side
xmp3 qb r_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp4 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn3 qb r_n x2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn4 x2 q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends sr_latch
