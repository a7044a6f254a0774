* Switched-capacitor CMFB
.subckt cmfb outp outn cmfb vcmo vbref ph1 ph1_b ph2 ph2_b boost1 boost2 vdd vss

* sensing capacitors
xccp cmfb outp cap_cmim w=14.1u l=14.1u $ Cc 300 fF, sets the loop gain with the sink gates
xccn cmfb outn cap_cmim w=14.1u l=14.1u $ matches xccp
xcsp bp tp cap_cmim w=14.1u l=14.1u $ Cs_cm 300 fF, Cs_cm/Cc = 1 for start-up and switch charge
xcsn bn tn cap_cmim w=14.1u l=14.1u $ matches xcsp

* bootstrapped gate drivers
xgb1 vbref gb1 ph1 ph1_b boost1 vdd vss gatedrive
xgo2 vcmo go2 ph2 ph2_b boost2 vdd vss gatedrive
xgb2 vbref gb2 ph2 ph2_b boost2 vdd vss gatedrive

* phase 1, Cs_cm across outputs and cmfb
xs1p outp tp ph1 ph1_b boost1 vdd vss bootswitch
xs1n outn tn ph1 ph1_b boost1 vdd vss bootswitch
xs2p bp gb1 cmfb vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, its charge lands on the floating cmfb node
xs2n bn gb1 cmfb vss sg13_lv_nmos w=0.3u l=0.13u $ same

* phase 2, Cs_cm refreshed to VCMO - VBREF
xs3p tp go2 vcmo vss sg13_lv_nmos w=0.3u l=0.13u $ Vgs = vdd, settles 300 fF in ns
xs3n tn go2 vcmo vss sg13_lv_nmos w=0.3u l=0.13u $ same
xs4p bp gb2 vbref vss sg13_lv_nmos w=0.3u l=0.13u $ same
xs4n bn gb2 vbref vss sg13_lv_nmos w=0.3u l=0.13u $ same

* bottom-plate and wire loads
xwcp outp vss cparasitic c=30f $ bottom plate of xccp
xwcn outn vss cparasitic c=30f $ bottom plate of xccn
xwtp tp vss cparasitic c=30f $ bottom plate of xcsp
xwtn tn vss cparasitic c=30f $ bottom plate of xcsn
xwbp bp vss cparasitic c=2f $ local wire
xwbn bn vss cparasitic c=2f $ local wire
xwc cmfb vss cparasitic c=5f $ line to both sink gates
.ends cmfb
