* Second integrator
.subckt integrator2 inp inn outp outn vrefp vrefn vcm vcmo vbref ibias
+ ph1d ph1d_b boost1 dp dp_b dn dn_b gcm1 gcm2 gcmo gb1 gb2 vdd vss

* sampling of v1, bottom-plate phase
xsip inp tp ph1d ph1d_b boost1 vdd vss bootswitch
xsin inn tn ph1d ph1d_b boost1 vdd vss bootswitch

* Cs2 input plate to VCMO in phi2
xs3p tp gcmo vcmo vss sg13_lv_nmos w=0.5u l=0.13u $ 0.4 pF settles in ns
xs3n tn gcmo vcmo vss sg13_lv_nmos w=0.5u l=0.13u $ same

* DAC plate at VCM in phi1, at a reference in phi2
xs5p dap gcm1 vcm vss sg13_lv_nmos w=0.5u l=0.13u $ 0.2 pF
xs5n dan gcm1 vcm vss sg13_lv_nmos w=0.5u l=0.13u $ same
xrpp dap dp_b vrefp vdd sg13_lv_pmos w=1u l=0.13u $ Vsg 0.8 V into 0.2 pF
xrpn dap dn vrefn vss sg13_lv_nmos w=1u l=0.13u $ Vgs vdd - 0.3 V
xrnp dan dn_b vrefp vdd sg13_lv_pmos w=1u l=0.13u $ mirror of xrpp
xrnn dan dp vrefn vss sg13_lv_nmos w=1u l=0.13u $ mirror of xrpn

* Cs2 (2 units) and Cd2 (1 unit) of 200 fF, top plate on the summing side
xcsp1 bp tp cap_cmim w=11.5u l=11.5u $ unit of Cs2, a2 = Cs2/Ci2 = 1/2
xcsp2 bp tp cap_cmim w=11.5u l=11.5u $ unit of Cs2
xcsn1 bn tn cap_cmim w=11.5u l=11.5u $ unit of Cs2
xcsn2 bn tn cap_cmim w=11.5u l=11.5u $ unit of Cs2
xcdp bp dap cap_cmim w=11.5u l=11.5u $ Cd2, b2 = Cd2/Ci2 = 1/4
xcdn bn dan cap_cmim w=11.5u l=11.5u $ Cd2

* summing-plate switches
xs2p bp gcm1 vcm vss sg13_lv_nmos w=0.5u l=0.13u $ Vgs = vdd
xs2n bn gcm1 vcm vss sg13_lv_nmos w=0.5u l=0.13u $ same
xs4p bp gcm2 xp vss sg13_lv_nmos w=0.5u l=0.13u $ Vgs = vdd at the virtual ground
xs4n bn gcm2 xn vss sg13_lv_nmos w=0.5u l=0.13u $ same

* integrating capacitors, 4 units of 200 fF a side
xcip1 xp outp cap_cmim w=11.5u l=11.5u $ unit of Ci2
xcip2 xp outp cap_cmim w=11.5u l=11.5u $ unit of Ci2
xcip3 xp outp cap_cmim w=11.5u l=11.5u $ unit of Ci2
xcip4 xp outp cap_cmim w=11.5u l=11.5u $ unit of Ci2
xcin1 xn outn cap_cmim w=11.5u l=11.5u $ unit of Ci2
xcin2 xn outn cap_cmim w=11.5u l=11.5u $ unit of Ci2
xcin3 xn outn cap_cmim w=11.5u l=11.5u $ unit of Ci2
xcin4 xn outn cap_cmim w=11.5u l=11.5u $ unit of Ci2

* amplifier and common-mode loop
xota xn xp outp outn cmfb ibias vdd vss ota
xcm outp outn cmfb vcmo vbref gb1 gcmo gb2 ph1d ph1d_b boost1 vdd vss cmfb

* estimated wire and bottom-plate loads
* The extracted first integrator carries 77 fF on each sampling plate, 220 fF on each summing
* node and 330 fF on each output for 40 units; these scale its wiring to the 14 units here.
xwtp tp vss cparasitic c=40f
xwtn tn vss cparasitic c=40f
xwdp dap vss cparasitic c=20f
xwdn dan vss cparasitic c=20f
xwbp bp vss cparasitic c=27f
xwbn bn vss cparasitic c=27f
xwxp xp vss cparasitic c=77f
xwxn xn vss cparasitic c=77f
xwop outp vss cparasitic c=115f
xwon outn vss cparasitic c=115f
.ends integrator2
