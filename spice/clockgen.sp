* Two-phase clock generator
.subckt clockgen clk ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b boost1 boost2 d d_b dp dp_b dn dn_b vdd vss

* buffer the clock input
xinp1 clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ sharpens the 5 ns input edge
xinn1 clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ sharpens the 5 ns input edge
xinp2 clk_a clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives both gates
xinn2 clk_a clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives both gates

* gate phase 1 with the delayed end of phase 2
xn1pa n1x clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the inverter width
xn1pb n1 late2 n1x vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the inverter width
xn1na n1 clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on the RC node
xn1nb n1 late2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on the RC node
xph1bp ph1_b n1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives about 10 switch inputs and the delay line
xph1bn ph1_b n1 vss vss sg13_lv_nmos w=1u l=0.13u $ drives about 10 switch inputs and the delay line
xph1p ph1 ph1_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives about 10 switch inputs and the doubler
xph1n ph1 ph1_b vss vss sg13_lv_nmos w=1u l=0.13u $ drives about 10 switch inputs and the doubler

* delay phase 1 for the bottom plate
xr1d ph1_b r1d vss rppd w=1u l=288u $ 75 kOhm at a width that kept the transient from stalling on clock edges, with 384 fF about 20 ns to mid-supply
xc1d r1d vss cap_cmim w=16u l=16u $ 384 fF delay capacitor
xd1p ph1d r1d vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives about 10 switch inputs
xd1n ph1d r1d vss vss sg13_lv_nmos w=1u l=0.13u $ drives about 10 switch inputs
xd1bp ph1d_b ph1d vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives about 10 switch inputs and the next delay
xd1bn ph1d_b ph1d vss vss sg13_lv_nmos w=1u l=0.13u $ drives about 10 switch inputs and the next delay

* hold phase 2 off until phase 1d has ended
xr1l ph1d_b r1l vss rppd w=1u l=288u $ 75 kOhm at a width that kept the transient from stalling on clock edges, the non-overlap gap
xc1l r1l vss cap_cmim w=16u l=16u $ 384 fF, the non-overlap gap
xl1p late1 r1l vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives one gate input
xl1n late1 r1l vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives one gate input

* gate phase 2 with the delayed end of phase 1
xn2pa n2x clk_a vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the inverter width
xn2pb n2 late1 n2x vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the inverter width
xn2na n2 clk_a vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on the RC node
xn2nb n2 late1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on the RC node
xph2bp ph2_b n2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives about 10 switch inputs and the delay line
xph2bn ph2_b n2 vss vss sg13_lv_nmos w=1u l=0.13u $ drives about 10 switch inputs and the delay line
xph2p ph2 ph2_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives about 10 switch inputs and the doubler
xph2n ph2 ph2_b vss vss sg13_lv_nmos w=1u l=0.13u $ drives about 10 switch inputs and the doubler

* delay phase 2 for the bottom plate
xr2d ph2_b r2d vss rppd w=1u l=288u $ 75 kOhm at a width that kept the transient from stalling on clock edges, with 384 fF about 20 ns to mid-supply
xc2d r2d vss cap_cmim w=16u l=16u $ 384 fF delay capacitor
xd2p ph2d r2d vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives about 10 switch inputs and the DAC gates
xd2n ph2d r2d vss vss sg13_lv_nmos w=1u l=0.13u $ drives about 10 switch inputs and the DAC gates
xd2bp ph2d_b ph2d vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives about 10 switch inputs and the next delay
xd2bn ph2d_b ph2d vss vss sg13_lv_nmos w=1u l=0.13u $ drives about 10 switch inputs and the next delay

* hold phase 1 off until phase 2d has ended
xr2l ph2d_b r2l vss rppd w=1u l=288u $ 75 kOhm at a width that kept the transient from stalling on clock edges, the non-overlap gap
xc2l r2l vss cap_cmim w=16u l=16u $ 384 fF, the non-overlap gap
xl2p late2 r2l vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives one gate input
xl2n late2 r2l vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives one gate input

* double phase 2 into boost1
xb1g1 k1n ph2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand of ph2 and ph2d, so the pump rises after the cross plate has fallen
xb1g2 k1n ph2d vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same nand
xb1g3 k1n ph2 k1s vss sg13_lv_nmos w=0.5u l=0.13u $ series stack of the nand
xb1g4 k1s ph2d vss vss sg13_lv_nmos w=0.5u l=0.13u $ series stack of the nand
xb1ap k1 k1n vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the pump capacitor in about 5 ns
xb1an k1 k1n vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the pump capacitor in about 5 ns
xb1bp k1t ph2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ nor of ph2 and ph2d, so the cross plate rises after the pump has fallen, series pair twice the inverter width
xb1bq k1_b ph2d k1t vdd sg13_lv_pmos w=1.2u l=0.13u $ series pair of the nor
xb1bn k1_b ph2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the small cross capacitor
xb1bm k1_b ph2d vss vss sg13_lv_nmos w=0.3u l=0.13u $ second pull-down of the nor
xb1c boost1 k1 cap_cmim w=14u l=14u $ 294 fF, ten times the boost line
xb1x cross1 k1_b cap_cmim w=7u l=7u $ 74 fF, lifts the charging gate
xb1m vdd cross1 boost1 vss sg13_lv_nmos w=0.5u l=0.5u $ recharges the boost line to vdd, at minimum length the transient stalled on a clock edge
xb1mx vdd boost1 cross1 vss sg13_lv_nmos w=0.3u l=0.5u $ recharges cross1 to vdd, same length as its partner
xb1par k1 vss cparasitic c=30f $ bottom-plate parasitic, 10% of the capacitor
xb1wire boost1 vss cparasitic c=10f $ boost line across the block
xc1wire cross1 vss cparasitic c=2f $ local wire
xb1xpar k1_b vss cparasitic c=7f $ bottom-plate parasitic of xb1x, 10% of the capacitor

* double phase 1 into boost2
xb2g1 k2n ph1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand of ph1 and ph1d, so the pump rises after the cross plate has fallen
xb2g2 k2n ph1d vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same nand
xb2g3 k2n ph1 k2s vss sg13_lv_nmos w=0.5u l=0.13u $ series stack of the nand
xb2g4 k2s ph1d vss vss sg13_lv_nmos w=0.5u l=0.13u $ series stack of the nand
xb2ap k2 k2n vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the pump capacitor in about 5 ns
xb2an k2 k2n vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the pump capacitor in about 5 ns
xb2bp k2t ph1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ nor of ph1 and ph1d, so the cross plate rises after the pump has fallen, series pair twice the inverter width
xb2bq k2_b ph1d k2t vdd sg13_lv_pmos w=1.2u l=0.13u $ series pair of the nor
xb2bn k2_b ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the small cross capacitor
xb2bm k2_b ph1d vss vss sg13_lv_nmos w=0.3u l=0.13u $ second pull-down of the nor
xb2c boost2 k2 cap_cmim w=14u l=14u $ 294 fF, ten times the boost line
xb2x cross2 k2_b cap_cmim w=7u l=7u $ 74 fF, lifts the charging gate
xb2m vdd cross2 boost2 vss sg13_lv_nmos w=0.5u l=0.5u $ recharges the boost line to vdd, at minimum length the transient stalled on a clock edge
xb2mx vdd boost2 cross2 vss sg13_lv_nmos w=0.3u l=0.5u $ recharges cross2 to vdd, same length as its partner
xb2par k2 vss cparasitic c=30f $ bottom-plate parasitic, 10% of the capacitor
xb2wire boost2 vss cparasitic c=10f $ boost line across the block
xc2wire cross2 vss cparasitic c=2f $ local wire
xb2xpar k2_b vss cparasitic c=7f $ bottom-plate parasitic of xb2x, 10% of the capacitor

* gate the DAC with phase 2d
xdpa dpx d_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the inverter width
xdpb dp ph2d_b dpx vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the inverter width
xdpn1 dp d_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum pull-down
xdpn2 dp ph2d_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum pull-down
xdpbp dp_b dp vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the VREFP switches
xdpbn dp_b dp vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the VREFP switches
xdna dnx d vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the inverter width
xdnb dn ph2d_b dnx vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the inverter width
xdnn1 dn d vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum pull-down
xdnn2 dn ph2d_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum pull-down
xdnbp dn_b dn vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the VREFN switch complements
xdnbn dn_b dn vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the VREFN switch complements
.ends clockgen
