* Two-phase clock generator
.subckt clockgen clk ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b boost1 boost2 d d_b dp dp_b dn dn_b vdd vss

* invert the clock input
xinp1 clk_n clk vdd vdd sg13_lv_pmos w=0.6u l=1u $ long channel, so every logic node of the generator moves in about 1 ns
xinn1 clk_n clk vss vss sg13_lv_nmos w=0.3u l=1u $ long channel, as xinp1

* phase 1 = nor(clk_n, late2)
xn1pa n1x clk_n vdd vdd sg13_lv_pmos w=1.2u l=1u $ series pair, twice the logic unit
xn1pb n1 late2 n1x vdd sg13_lv_pmos w=1.2u l=1u $ series pair
xn1na n1 clk_n vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xn1nb n1 late2 vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xph1bp ph1_b n1 vdd vdd sg13_lv_pmos w=1u l=0.5u $ line driver, edges of about 2 ns into the line and the delay
xph1bn ph1_b n1 vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xph1p ph1 ph1_b vdd vdd sg13_lv_pmos w=1u l=0.5u $ line driver
xph1n ph1 ph1_b vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver

* phase 1d rises with phase 1 and falls one delay after it
* The pull-down clears the delay node as phase 1 rises, so both phases switch in one burst of
* time steps and only the falling edge waits.
xr1d ph1_b r1d vss rppd w=1u l=75u $ 20 kOhm, with the line driver and 200 fF about 8 ns to mid-supply; 30 and 60 kOhm, and 600 fF, stopped supply ramps
xc1d r1d vss cap_cmim w=11.5u l=11.5u $ 200 fF delay capacitor
xf1d r1d ph1 vss vss sg13_lv_nmos w=0.5u l=0.5u $ clears the delay node as phase 1 rises
xd1p ph1d r1d vdd vdd sg13_lv_pmos w=1u l=0.5u $ line driver
xd1n ph1d r1d vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xd1bp ph1d_b ph1d vdd vdd sg13_lv_pmos w=1u l=0.5u $ line driver, also drives the next delay
xd1bn ph1d_b ph1d vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver

* hold phase 2 off until phase 1d has ended
xr1l ph1d_b r1l vss rppd w=1u l=150u $ 40 kOhm, the non-overlap gap
xc1l r1l vss cap_cmim w=16u l=16u $ 384 fF, the non-overlap gap, about 15 ns
xl1p late1 r1l vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xl1n late1 r1l vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit

* phase 2 = nor(clk, late1)
xn2pa n2x clk vdd vdd sg13_lv_pmos w=1.2u l=1u $ series pair, takes the clock pin directly
xn2pb n2 late1 n2x vdd sg13_lv_pmos w=1.2u l=1u $ series pair
xn2na n2 clk vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xn2nb n2 late1 vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xph2bp ph2_b n2 vdd vdd sg13_lv_pmos w=1u l=0.5u $ line driver
xph2bn ph2_b n2 vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xph2p ph2 ph2_b vdd vdd sg13_lv_pmos w=1u l=0.5u $ line driver
xph2n ph2 ph2_b vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver

* phase 2d rises with phase 2 and falls one delay after it
xr2d ph2_b r2d vss rppd w=1u l=75u $ 20 kOhm, as xr1d
xc2d r2d vss cap_cmim w=11.5u l=11.5u $ 200 fF delay capacitor
xf2d r2d ph2 vss vss sg13_lv_nmos w=0.5u l=0.5u $ clears the delay node as phase 2 rises
xd2p ph2d r2d vdd vdd sg13_lv_pmos w=1u l=0.5u $ line driver, also the DAC gates
xd2n ph2d r2d vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xd2bp ph2d_b ph2d vdd vdd sg13_lv_pmos w=1u l=0.5u $ line driver, also drives the next delay
xd2bn ph2d_b ph2d vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver

* hold phase 1 off until phase 2d has ended
xr2l ph2d_b r2l vss rppd w=1u l=150u $ 40 kOhm, the non-overlap gap
xc2l r2l vss cap_cmim w=16u l=16u $ 384 fF, the non-overlap gap, about 15 ns
xl2p late2 r2l vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xl2n late2 r2l vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit

* double phase 2 into boost1
xb1g1 k1n ph2 vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xb1g2 k1n ph2d vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xb1g3 k1n ph2 k1s vss sg13_lv_nmos w=0.6u l=1u $ logic unit
xb1g4 k1s ph2d vss vss sg13_lv_nmos w=0.6u l=1u $ logic unit
xb1ap k1 k1n vdd vdd sg13_lv_pmos w=1u l=0.5u $ drives the pump capacitor in a few ns
xb1an k1 k1n vss vss sg13_lv_nmos w=0.5u l=0.5u $ drives the pump capacitor in a few ns
xb1bp k1t ph2 vdd vdd sg13_lv_pmos w=1.2u l=1u $ logic unit
xb1bq k1_b ph2d k1t vdd sg13_lv_pmos w=1.2u l=1u $ logic unit
xb1bn k1_b ph2 vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xb1bm k1_b ph2d vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xb1c boost1 k1 cap_cmim w=14u l=14u $ 294 fF, about eight times the boost line and its loads
xb1x cross1 k1_b cap_cmim w=7u l=7u $ 74 fF, lifts the charging gate
xb1m vdd cross1 boost1 vss sg13_lv_nmos w=0.5u l=0.5u $ recharges the boost line to vdd, at minimum length the transient stalled on a clock edge
xb1mx vdd boost1 cross1 vss sg13_lv_nmos w=0.3u l=0.5u $ recharges cross1 to vdd, same length as its partner
xb1par k1 vss cparasitic c=30f $ bottom-plate parasitic, 10% of the capacitor
xb1wire boost1 vss cparasitic c=30f $ boost line along the switch row, 200 um
xc1wire cross1 vss cparasitic c=2f $ local wire
xb1xpar k1_b vss cparasitic c=7f $ bottom-plate parasitic of xb1x, 10% of the capacitor

* double phase 1 into boost2
xb2g1 k2n ph1 vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xb2g2 k2n ph1d vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xb2g3 k2n ph1 k2s vss sg13_lv_nmos w=0.6u l=1u $ logic unit
xb2g4 k2s ph1d vss vss sg13_lv_nmos w=0.6u l=1u $ logic unit
xb2ap k2 k2n vdd vdd sg13_lv_pmos w=1u l=0.5u $ drives the pump capacitor in a few ns
xb2an k2 k2n vss vss sg13_lv_nmos w=0.5u l=0.5u $ drives the pump capacitor in a few ns
xb2bp k2t ph1 vdd vdd sg13_lv_pmos w=1.2u l=1u $ logic unit
xb2bq k2_b ph1d k2t vdd sg13_lv_pmos w=1.2u l=1u $ logic unit
xb2bn k2_b ph1 vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xb2bm k2_b ph1d vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xb2c boost2 k2 cap_cmim w=14u l=14u $ 294 fF, about eight times the boost line and its loads
xb2x cross2 k2_b cap_cmim w=7u l=7u $ 74 fF, lifts the charging gate
xb2m vdd cross2 boost2 vss sg13_lv_nmos w=0.5u l=0.5u $ recharges the boost line to vdd, at minimum length the transient stalled on a clock edge
xb2mx vdd boost2 cross2 vss sg13_lv_nmos w=0.3u l=0.5u $ recharges cross2 to vdd, same length as its partner
xb2par k2 vss cparasitic c=30f $ bottom-plate parasitic, 10% of the capacitor
xb2wire boost2 vss cparasitic c=30f $ boost line along the switch row, 200 um
xc2wire cross2 vss cparasitic c=2f $ local wire
xb2xpar k2_b vss cparasitic c=7f $ bottom-plate parasitic of xb2x, 10% of the capacitor

* gate the DAC with phase 2d
xdpa dpx d_b vdd vdd sg13_lv_pmos w=1.2u l=1u $ logic unit
xdpb dp ph2d_b dpx vdd sg13_lv_pmos w=1.2u l=1u $ logic unit
xdpn1 dp d_b vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xdpn2 dp ph2d_b vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xdpbp dp_b dp vdd vdd sg13_lv_pmos w=1u l=0.5u $ drives the pump capacitor in a few ns
xdpbn dp_b dp vss vss sg13_lv_nmos w=0.5u l=0.5u $ drives the pump capacitor in a few ns
xdna dnx d vdd vdd sg13_lv_pmos w=1.2u l=1u $ logic unit
xdnb dn ph2d_b dnx vdd sg13_lv_pmos w=1.2u l=1u $ logic unit
xdnn1 dn d vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xdnn2 dn ph2d_b vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xdnbp dn_b dn vdd vdd sg13_lv_pmos w=1u l=0.5u $ drives the pump capacitor in a few ns
xdnbn dn_b dn vss vss sg13_lv_nmos w=0.5u l=0.5u $ drives the pump capacitor in a few ns

* phase lines across both integrators, 400 um at 0.15 fF/um
xwire1 ph1 vss cparasitic c=60f
xwire2 ph1_b vss cparasitic c=60f
xwire3 ph1d vss cparasitic c=60f
xwire4 ph1d_b vss cparasitic c=60f
xwire5 ph2 vss cparasitic c=60f
xwire6 ph2_b vss cparasitic c=60f
xwire7 ph2d vss cparasitic c=60f
xwire8 ph2d_b vss cparasitic c=60f
xwire9 dp vss cparasitic c=60f
xwire10 dp_b vss cparasitic c=60f
xwire11 dn vss cparasitic c=60f
xwire12 dn_b vss cparasitic c=60f
.ends clockgen
