* First OTA
.subckt ota1 inp inn outp outn cmfb ibias vdd vss
* ibias is a current into the cell, 0.25 uA, one sixth of the tail current

* tail
xbd ibias ibias vss vss sg13_lv_nmos w=1u l=4u $ reference diode, one unit of the tail mirror
xtail tail ibias vss vss sg13_lv_nmos w=6u l=4u ng=6 $ six units, 1.5 uA

* input pair
xinp dp inp tail vss sg13_lv_nmos w=14u l=14u ng=4 $ 196 um2 for flicker, W/L 1 keeps the tail near 0.3 V at slow_cold
xinn dn inn tail vss sg13_lv_nmos w=14u l=14u ng=4 $ matches xinp

* loads and output sources
xldp dp dp vdd vdd sg13_lv_pmos w=7u l=9u ng=2 $ 63 um2 at W/L 0.78, deeper in inversion than the pair, so gm_p/gm_n falls with the flicker
xldn dn dn vdd vdd sg13_lv_pmos w=7u l=9u ng=2 $ matches xldp
xsrp outp dp vdd vdd sg13_lv_pmos w=7u l=9u ng=2 $ 1:1 copy of xldp
xsrn outn dn vdd vdd sg13_lv_pmos w=7u l=9u ng=2 $ 1:1 copy of xldn

* output sinks, self-cascoded for gain
xskp mp cmfb vss vss sg13_lv_nmos w=3u l=15u $ W/L of the bias replica's bottom device, 45 um2 for flicker
xcsp outp cmfb mp vss sg13_lv_nmos w=16u l=2u ng=4 $ lifts mp about 0.15 V
xskn mn cmfb vss vss sg13_lv_nmos w=3u l=15u $ matches xskp
xcsn outn cmfb mn vss sg13_lv_nmos w=16u l=2u ng=4 $ matches xcsp

* output load, 1 pF a side
xclp1 outp vss cap_cmim w=12.85u l=12.85u $ pushes the unity gain down to 1 MHz, below the mirror pole of the larger loads
xclp2 outp vss cap_cmim w=12.85u l=12.85u $ unit of the load
xclp3 outp vss cap_cmim w=12.85u l=12.85u $ unit of the load
xclp4 outp vss cap_cmim w=12.85u l=12.85u $ unit of the load
xcln1 outn vss cap_cmim w=12.85u l=12.85u $ unit of the load
xcln2 outn vss cap_cmim w=12.85u l=12.85u $ unit of the load
xcln3 outn vss cap_cmim w=12.85u l=12.85u $ unit of the load
xcln4 outn vss cap_cmim w=12.85u l=12.85u $ unit of the load
.ends ota1
