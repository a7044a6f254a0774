* NAND SR latch

.subckt srlatch s_b r_b q q_b vdd vss

* set gate, q = nand(s_b, q_b)
xsp1 q s_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum logic, a 64 kHz load
xsp2 q q_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum logic
xsn1 q s_b sn vss sg13_lv_nmos w=0.5u l=0.13u $ series stack, input next to the output for a fast set
xsn2 sn q_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ series stack

* reset gate, q_b = nand(r_b, q)
xrp1 q_b r_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum logic
xrp2 q_b q vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum logic
xrn1 q_b r_b rn vss sg13_lv_nmos w=0.5u l=0.13u $ series stack, input next to the output for a fast reset
xrn2 rn q vss vss sg13_lv_nmos w=0.5u l=0.13u $ series stack

.ends srlatch
