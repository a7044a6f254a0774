* NAND SR latch

.subckt srlatch s_b r_b q q_b vdd vss

* set gate, q = nand(s_b, q_b)
xsp1 q s_b vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic at L = 1 um, so the latch moves in about 1 ns
xsp2 q q_b vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic at L = 1 um, so the latch moves in about 1 ns
xsn1 q s_b sn vss sg13_lv_nmos w=0.6u l=1u $ series stack, twice the logic unit
xsn2 sn q_b vss vss sg13_lv_nmos w=0.6u l=1u $ series stack, twice the logic unit

* reset gate, q_b = nand(r_b, q)
xrp1 q_b r_b vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic at L = 1 um, so the latch moves in about 1 ns
xrp2 q_b q vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic at L = 1 um, so the latch moves in about 1 ns
xrn1 q_b r_b rn vss sg13_lv_nmos w=0.6u l=1u $ series stack, twice the logic unit
xrn2 rn q vss vss sg13_lv_nmos w=0.6u l=1u $ series stack, twice the logic unit

* power-up state
* The gate capacitance of xpup pulls q up with the supply ramp, so the latch never sits
* balanced while its loop gain grows.
xpup vdd q vdd vdd sg13_lv_pmos w=1u l=2u $ about 20 fF of gate capacitance to vdd

.ends srlatch
