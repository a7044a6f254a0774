* First OTA
.subckt ota1 inp inn outp outn cmfb ibias vdd vss
* ibias is a current into the cell, 0.25 uA, one sixth of the tail current

* tail
xbd ibias ibias vss vss sg13_lv_nmos w=1u l=4u $ reference diode, one unit of the tail mirror
xtail tail ibias vss vss sg13_lv_nmos w=6u l=4u ng=6 $ six units, 1.5 uA

* input pair
xinp dp inp tail vss sg13_lv_nmos w=10u l=10u ng=2 $ 100 um2 for flicker, W/L 1 keeps the tail near 0.3 V at slow_cold
xinn dn inn tail vss sg13_lv_nmos w=10u l=10u ng=2 $ matches xinp

* loads and output sources
xldp dp dp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ 32 um2, the largest the phi1 mirror pole allows
xldn dn dn vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ matches xldp
xsrp outp dp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ 1:1 copy of xldp
xsrn outn dn vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ 1:1 copy of xldn

* output sinks, self-cascoded for gain
xskp mp cmfb vss vss sg13_lv_nmos w=2u l=10u $ narrow long bottom device in triode, sets the current
xcsp outp cmfb mp vss sg13_lv_nmos w=16u l=2u ng=4 $ 40 times the bottom W/L, lifts mp about 0.15 V
xskn mn cmfb vss vss sg13_lv_nmos w=2u l=10u $ matches xskp
xcsn outn cmfb mn vss sg13_lv_nmos w=16u l=2u ng=4 $ matches xcsp

.ends ota1
