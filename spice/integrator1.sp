* First integrator
.subckt integrator1 inp inn outp outn vrefp vrefn vcm vcmo vbref ibias
+ ph1d ph1d_b boost1 dp dp_b dn dn_b gcm1 gcm2 gcmo gb1 gb2 vdd vss

* input sampling, bottom-plate phase
xsip inp ap ph1d ph1d_b boost1 vdd vss bootswitch
xsin inn an ph1d ph1d_b boost1 vdd vss bootswitch

* reference switches
xrpp ap dp_b vrefp vdd sg13_lv_pmos w=2u l=0.13u $ Vsg 0.8 V, settles Cs1 in a few ns
xrpn ap dn vrefn vss sg13_lv_nmos w=2u l=0.13u $ Vgs only vdd - 0.3 V at slow_cold
xrnp an dn_b vrefp vdd sg13_lv_pmos w=2u l=0.13u $ mirror of xrpp
xrnn an dp vrefn vss sg13_lv_nmos w=2u l=0.13u $ mirror of xrpn

* sampling capacitors, 4 units of 250 fF a side, top plate on the summing side
xcsp1 sp ap cap_cmim w=12.85u l=12.85u $ unit of Cs1, kT/C sets 1 pF a side
xcsp2 sp ap cap_cmim w=12.85u l=12.85u $ unit of Cs1
xcsp3 sp ap cap_cmim w=12.85u l=12.85u $ unit of Cs1
xcsp4 sp ap cap_cmim w=12.85u l=12.85u $ unit of Cs1
xcsn1 sn an cap_cmim w=12.85u l=12.85u $ unit of Cs1
xcsn2 sn an cap_cmim w=12.85u l=12.85u $ unit of Cs1
xcsn3 sn an cap_cmim w=12.85u l=12.85u $ unit of Cs1
xcsn4 sn an cap_cmim w=12.85u l=12.85u $ unit of Cs1

* summing-plate switches at the common-mode level
xs2p sp gcm1 vcm vss sg13_lv_nmos w=1u l=0.13u $ Vgs = vdd, a few kOhm
xs2n sn gcm1 vcm vss sg13_lv_nmos w=1u l=0.13u $ same
xs4p sp gcm2 xp vss sg13_lv_nmos w=1u l=0.13u $ Vgs = vdd at the virtual ground
xs4n sn gcm2 xn vss sg13_lv_nmos w=1u l=0.13u $ same

* integrating capacitors, 16 units of 250 fF a side
xcip1 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1, a1 = Cs1/Ci1 = 1/4
xcip2 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip3 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip4 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip5 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip6 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip7 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip8 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip9 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip10 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip11 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip12 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip13 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip14 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip15 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcip16 xp outp cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin1 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin2 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin3 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin4 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin5 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin6 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin7 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin8 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin9 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin10 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin11 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin12 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin13 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin14 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin15 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1
xcin16 xn outn cap_cmim w=12.85u l=12.85u $ unit of Ci1

* amplifier and common-mode loop
xota xn xp outp outn cmfb ibias vdd vss ota1
xcm outp outn cmfb vcmo vbref gb1 gcmo gb2 ph1d ph1d_b boost1 vdd vss cmfb
.ends integrator1
