* Shared fixed-level gate lines
.subckt gatelines vcm vcmo vbref ph1 ph1_b ph2 ph2_b ph2d ph2d_b boost1 boost2 gcm1 gcm2 gcmo gb1 gb2 vdd vss

* one bootstrapped driver a level and phase
xdcm1 vcm gcm1 ph1 ph1_b boost1 vdd vss gatedrive
xdcm2 vcm gcm2 ph2 ph2_b boost2 vdd vss gatedrive
xdcmo vcmo gcmo ph2d ph2d_b boost2 vdd vss gatedrive
xdb1 vbref gb1 ph1 ph1_b boost1 vdd vss gatedrive
xdb2 vbref gb2 ph2 ph2_b boost2 vdd vss gatedrive

* floorplan wire estimates, 0.15 fF/um
* Each line runs from the driver past the 40-unit array of the first integrator to the second
* integrator and both CMFBs, about 300 um.
xwcm1 gcm1 vss cparasitic c=45f
xwcm2 gcm2 vss cparasitic c=45f
xwcmo gcmo vss cparasitic c=45f
xwb1 gb1 vss cparasitic c=45f
xwb2 gb2 vss cparasitic c=45f
.ends gatelines
