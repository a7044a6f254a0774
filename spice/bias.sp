* Constant-gm bias and common-mode levels
.subckt bias vdd vss ibias1 ibias2 vbref vrefp vrefn vcm vcmo
* ibias1 and ibias2 are currents sourced into the OTA reference diodes, 0.25 uA and 0.17 uA

* constant-gm core, 0.17 uA a branch
xp1 nb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=2 $ two mirror units
xp2 pb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=2 $ two mirror units, diode
xn1 nb nb vss vss sg13_lv_nmos w=1u l=4u $ weak inversion, unit device
xn2 pb nb rs vss sg13_lv_nmos w=8u l=4u ng=8 $ K = 8, n UT ln K across the resistor
xr1 rs r1 vss rppd w=0.5u l=238u $ quarter of 500 kOhm
xr2 r1 r2 vss rppd w=0.5u l=238u $ quarter of 500 kOhm
xr3 r2 r3 vss rppd w=0.5u l=238u $ quarter of 500 kOhm
xr4 r3 vss vss rppd w=0.5u l=238u $ quarter of 500 kOhm

* start-up, idle once running
xsc su vdd cap_cmim w=11.5u l=11.5u $ 200 fF lifts su with the supply ramp
xsk pb su nb vss sg13_lv_nmos w=0.3u l=0.13u $ pulls the PMOS gate down while su is high
xsd su nb vss vss sg13_lv_nmos w=1u l=4u $ copy of xn1, empties su once the core runs

* OTA references
xo1 ibias1 pb vdd vdd sg13_lv_pmos w=3u l=4u ng=3 $ three units, 0.25 uA for OTA1
xo2 ibias2 pb vdd vdd sg13_lv_pmos w=2u l=4u ng=2 $ two units, 0.17 uA for OTA2

* replica of the OTA output sink
xo3 vbref pb vdd vdd sg13_lv_pmos w=2u l=4u ng=2 $ two units, 0.17 uA into the replica
xrb vm vbref vss vss sg13_lv_nmos w=0.55u l=10u $ OTA sink bottom device scaled to 0.27, mean of 0.75 and 0.5 uA
xrt vbref vbref vm vss sg13_lv_nmos w=4.4u l=2u $ OTA sink top device scaled the same

* common-mode levels, 50 kOhm units from vrefn
xs1 vrefn t1 vss rppd w=0.5u l=96u $ unit of the 500 kOhm string, 1 uA
xs2 t1 t2 vss rppd w=0.5u l=96u $ unit
xs3 t2 t3 vss rppd w=0.5u l=96u $ unit
xs4 t3 vcmo vss rppd w=0.5u l=96u $ unit, vcmo 4/10 of the way
xs5 vcmo vcm vss rppd w=0.5u l=96u $ unit, vcm 5/10 of the way
xs6 vcm t6 vss rppd w=0.5u l=96u $ unit
xs7 t6 t7 vss rppd w=0.5u l=96u $ unit
xs8 t7 t8 vss rppd w=0.5u l=96u $ unit
xs9 t8 t9 vss rppd w=0.5u l=96u $ unit
xs10 t9 vrefp vss rppd w=0.5u l=96u $ unit

* decoupling
xdm1 vcm vss cap_cmim w=40.8u l=40.8u $ 2.5 pF, half of the VCM decoupling
xdm2 vcm vss cap_cmim w=40.8u l=40.8u $ 2.5 pF
xdo1 vcmo vss cap_cmim w=40.8u l=40.8u $ 2.5 pF, half of the VCMO decoupling
xdo2 vcmo vss cap_cmim w=40.8u l=40.8u $ 2.5 pF
xdr1 vbref vss cap_cmim w=40.8u l=40.8u $ 2.5 pF, half of the VBREF decoupling. The replica alone let the gate drivers' bottom-plate charge move VBREF by up to 90 mV while the CMFB sampled it
xdr2 vbref vss cap_cmim w=40.8u l=40.8u $ 2.5 pF
.ends bias
