* Switched-capacitor CMFB
.subckt cmfb outp outn cmfb vcmo vbref gb1 gcmo gb2 ph1d ph1d_b boost1 vdd vss

* sensing capacitors
xccp cmfb outp cap_cmim w=14.1u l=14.1u $ Cc 300 fF, sets the loop gain with the sink gates
xccn cmfb outn cap_cmim w=14.1u l=14.1u $ matches xccp
xcsp bp tp cap_cmim w=14.1u l=14.1u $ Cs_cm 300 fF, Cs_cm/Cc = 1 for start-up and switch charge
xcsn bn tn cap_cmim w=14.1u l=14.1u $ matches xcsp

* phase 1, Cs_cm across outputs and cmfb. The output switches open on phase 1d, after the
* integrator's summing-plate switch has sampled: opened on phase 1 they kicked the outputs 4 ns
* before that sample with a supply-dependent charge that differs by mismatch, which cost 10 dB of PSRR
xs1p outp tp ph1d ph1d_b boost1 vdd vss bootswitch
xs1n outn tn ph1d ph1d_b boost1 vdd vss bootswitch
xs2p bp gb1 cmfb vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, its charge lands on the floating cmfb node
xs2n bn gb1 cmfb vss sg13_lv_nmos w=0.3u l=0.13u $ same

* phase 2, Cs_cm refreshed to VCMO - VBREF (VCMO side in phase 2d)
xs3p tp gcmo vcmo vss sg13_lv_nmos w=0.3u l=0.13u $ Vgs = vdd, settles 300 fF in ns
xs3n tn gcmo vcmo vss sg13_lv_nmos w=0.3u l=0.13u $ same
xs4p bp gb2 vbref vss sg13_lv_nmos w=0.3u l=0.13u $ same
xs4n bn gb2 vbref vss sg13_lv_nmos w=0.3u l=0.13u $ same

.ends cmfb
