* second integrator
.subckt integrator2_open inp inn outp outn vrefp vrefn vcm vcmo vbref ibias
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b boost1 boost2 dp dp_b dn dn_b vdd vss
+ gn gp xn xp cmo cmfb

* sampling of v1, bottom-plate phase
xsip inp tp ph1d ph1d_b boost1 vdd vss bootswitch
xsin inn tn ph1d ph1d_b boost1 vdd vss bootswitch

* common-mode level drivers
xgd1 vcm gcm1 ph1 ph1_b boost1 vdd vss gatedrive
xgd2 vcm gcm2 ph2 ph2_b boost2 vdd vss gatedrive
xgd3 vcmo gcmo ph2d ph2d_b boost2 vdd vss gatedrive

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
xota gn gp outp outn cmo ibias vdd vss ota
xcm outp outn cmfb vcmo vbref ph1 ph1_b ph2 ph2_b boost1 boost2 vdd vss cmfb

* estimated wire and bottom-plate loads
xwtp tp vss cparasitic c=40f
xwtn tn vss cparasitic c=40f
xwdp dap vss cparasitic c=20f
xwdn dan vss cparasitic c=20f
xwbp bp vss cparasitic c=5f
xwbn bn vss cparasitic c=5f
xwxp xp vss cparasitic c=5f
xwxn xn vss cparasitic c=5f
xwop outp vss cparasitic c=80f
xwon outn vss cparasitic c=80f
.ends integrator2_open

* closed loop: the OTA gates on the summing nodes, its sink gates on the CMFB output
.subckt integrator2 inp inn outp outn vrefp vrefn vcm vcmo vbref ibias ph1 ph1_b ph1d ph1d_b
+ ph2 ph2_b ph2d ph2d_b boost1 boost2 dp dp_b dn dn_b vdd vss
xnet inp inn outp outn vrefp vrefn vcm vcmo vbref ibias ph1 ph1_b ph1d ph1d_b
+ ph2 ph2_b ph2d ph2d_b boost1 boost2 dp dp_b dn dn_b vdd vss xn xp xn xp cmfb cmfb integrator2_open
.ends integrator2
