* Two-phase clock generator
.subckt clockgen clk ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b boost1 boost2 d d_b dp dp_b dn dn_b vdd vss

* invert the clock input
xinp1 clk_n clk vdd vdd sg13_lv_pmos w=0.6u l=1u $ long channel, so every logic node of the generator moves in about 1 ns
xinn1 clk_n clk vss vss sg13_lv_nmos w=0.3u l=1u $ long channel, as xinp1

* request phase 1 while clk is high and phase 2d has ended
xq1pa req1_b clk vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit, takes the clock pin directly
xq1pb req1_b done2 vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xq1na req1_b clk q1x vss sg13_lv_nmos w=0.6u l=1u $ series pair, twice the logic unit
xq1nb q1x done2 vss vss sg13_lv_nmos w=0.6u l=1u $ series pair
xq1ip req1 req1_b vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xq1in req1 req1_b vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit

* drive phase 1 and its complement, break before make
* Each line driver waits for the other line itself, so the complement is low before the phase
* rises and rises only after the phase has fallen, whatever the load on either line.
xp1pa p1x req1_b vdd vdd sg13_lv_pmos w=2u l=0.5u $ series pair of the line driver, edges of about 2 ns into the line
xp1pb ph1 ph1_b p1x vdd sg13_lv_pmos w=2u l=0.5u $ series pair
xp1na ph1 req1_b vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xp1nb ph1 ph1_b vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xb1pa b1x req1 vdd vdd sg13_lv_pmos w=1u l=0.5u $ series pair at half width, so the complement rises at least 2 ns after the phase falls at fast_hot
xb1pb ph1_b ph1 b1x vdd sg13_lv_pmos w=1u l=0.5u $ series pair
xb1na ph1_b req1 vss vss sg13_lv_nmos w=0.3u l=0.5u $ narrow, so the complement falls over a few ns and the phase waits for it
xb1nb ph1_b ph1 vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver

* hold phase 1d for two delays after the request ends
* Each delay node is cleared by its own NMOS and charged through its resistor, so no device
* fights a resistor at any supply. A delay capacitor returns to vdd where its node idles high
* while clk is low, so the node follows the supply ramp and holds its idle level before the logic
* comes up. Every long delay ends in one lightly loaded inverter and a short one drives the next
* stage, because a 36 ns ramp straight into the line drivers let the time step grow to 7 ns and
* the whole modulator stopped at that edge.
xw1p w1x req1 vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit, charges the long delay through xr1w
xr1w w1x r1w vss rppd w=1u l=127u $ 33 kOhm, with 600 fF most of the bottom-plate delay, so ph1d falls at least 30 ns after the ph1 gate lines
xw1n r1w req1 vss vss sg13_lv_nmos w=2u l=0.5u $ clears 600 fF in about 2 ns, so phase 1d rises in the same burst of time steps as phase 1
xc1w r1w vdd cap_cmim w=20u l=20u $ 600 fF long delay
xw1ip wait1 r1w vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xw1in wait1 r1w vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xh1p h1x wait1 vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit, charges the short delay through xr1d
xr1d h1x r1d vss rppd w=1u l=150u $ 40 kOhm, with 100 fF a ramp of about 5 ns into the line drivers
xh1n r1d wait1 vss vss sg13_lv_nmos w=1u l=0.5u $ clears 100 fF in about 1 ns, so ph1d rises fast; with a slow rise the 1d switches stayed off at ss and 0.9 V
xc1d r1d vdd cap_cmim w=8.2u l=8.2u $ 100 fF short delay
xh1ip hold1 r1d vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xh1in hold1 r1d vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit

* drive phase 1d and its complement, break before make
xp1dpa p1dx r1d vdd vdd sg13_lv_pmos w=4u l=0.5u $ series pair of the line driver, doubled so the 1d switches turn on fast and keep their overdrive at ss and bcs
xp1dpb ph1d ph1d_b p1dx vdd sg13_lv_pmos w=4u l=0.5u $ series pair
xp1dna ph1d r1d vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xp1dnb ph1d ph1d_b vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xb1dpa b1dx hold1 vdd vdd sg13_lv_pmos w=2u l=0.5u $ series pair of the line driver
xb1dpb ph1d_b ph1d b1dx vdd sg13_lv_pmos w=2u l=0.5u $ series pair
xb1dna ph1d_b hold1 vss vss sg13_lv_nmos w=0.3u l=0.5u $ narrow, as xb1na
xb1dnb ph1d_b ph1d vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver

* hold phase 2 off until phase 1d and its switches have ended
* The gap starts from the complement, so the phase 1d line carries no resistor; with one on it
* the line rose too slowly and the 1d switches did not start at ss and 0.9 V.
xr1l ph1d_b r1l vss rppd w=1u l=150u $ 40 kOhm, with 100 fF half of the non-overlap gap; one 18 ns ramp in its place stopped the whole modulator at the phase 2 edge
xc1l r1l vdd cap_cmim w=8.2u l=8.2u $ 100 fF
xg1p gap1 r1l vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xg1n gap1 r1l vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xr1g gap1 r1g vss rppd w=1u l=150u $ 40 kOhm, with 100 fF the other half
xc1g r1g vss cap_cmim w=8.2u l=8.2u $ 100 fF, to vss because this node idles low before the first clock edge
xl1p done1 r1g vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xl1n done1 r1g vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit

* request phase 2 while clk is low and phase 1d has ended
xq2pa req2_b clk_n vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xq2pb req2_b done1 vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xq2na req2_b clk_n q2x vss sg13_lv_nmos w=0.6u l=1u $ series pair, twice the logic unit
xq2nb q2x done1 vss vss sg13_lv_nmos w=0.6u l=1u $ series pair
xq2ip req2 req2_b vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xq2in req2 req2_b vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit

* drive phase 2 and its complement, break before make
xp2pa p2x req2_b vdd vdd sg13_lv_pmos w=2u l=0.5u $ series pair of the line driver
xp2pb ph2 ph2_b p2x vdd sg13_lv_pmos w=2u l=0.5u $ series pair
xp2na ph2 req2_b vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xp2nb ph2 ph2_b vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xb2pa b2x req2 vdd vdd sg13_lv_pmos w=1u l=0.5u $ series pair at half width, as xb1pa
xb2pb ph2_b ph2 b2x vdd sg13_lv_pmos w=1u l=0.5u $ series pair
xb2na ph2_b req2 vss vss sg13_lv_nmos w=0.3u l=0.5u $ narrow, as xb1na
xb2nb ph2_b ph2 vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver

* hold phase 2d one short delay after the request ends
xh2p h2x req2 vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit, charges the delay through xr2d
xr2d h2x r2d vss rppd w=1u l=150u $ 40 kOhm, with 100 fF about 8 ns
xh2n r2d req2 vss vss sg13_lv_nmos w=1u l=0.5u $ clears 100 fF in about 1 ns, as xh1n
xc2d r2d vss cap_cmim w=8.2u l=8.2u $ 100 fF delay, to vss because this node idles low before the first clock edge
xh2ip hold2 r2d vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xh2in hold2 r2d vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit

* drive phase 2d and its complement, break before make
xp2dpa p2dx r2d vdd vdd sg13_lv_pmos w=2u l=0.5u $ series pair of the line driver, also the DAC gates
xp2dpb ph2d ph2d_b p2dx vdd sg13_lv_pmos w=2u l=0.5u $ series pair
xp2dna ph2d r2d vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xp2dnb ph2d ph2d_b vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xb2dpa b2dx hold2 vdd vdd sg13_lv_pmos w=2u l=0.5u $ series pair of the line driver
xb2dpb ph2d_b ph2d b2dx vdd sg13_lv_pmos w=2u l=0.5u $ series pair
xb2dna ph2d_b hold2 vss vss sg13_lv_nmos w=0.3u l=0.5u $ narrow, as xb1na
xb2dnb ph2d_b ph2d vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver

* hold phase 1 off until phase 2d and its gate line have ended
xr2l ph2d_b r2l vss rppd w=1u l=150u $ 40 kOhm, with 100 fF half of the non-overlap gap
xc2l r2l vss cap_cmim w=8.2u l=8.2u $ 100 fF, to vss as xc2d
xg2p gap2 r2l vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xg2n gap2 r2l vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xr2g gap2 r2g vss rppd w=1u l=150u $ 40 kOhm, with 100 fF the other half
xc2g r2g vdd cap_cmim w=8.2u l=8.2u $ 100 fF
xl2p done2 r2g vdd vdd sg13_lv_pmos w=0.6u l=1u $ logic unit
xl2n done2 r2g vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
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
xdpbp dp_b dp vdd vdd sg13_lv_pmos w=1u l=0.5u $ line driver
xdpbn dp_b dp vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver
xdna dnx d vdd vdd sg13_lv_pmos w=1.2u l=1u $ logic unit
xdnb dn ph2d_b dnx vdd sg13_lv_pmos w=1.2u l=1u $ logic unit
xdnn1 dn d vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xdnn2 dn ph2d_b vss vss sg13_lv_nmos w=0.3u l=1u $ logic unit
xdnbp dn_b dn vdd vdd sg13_lv_pmos w=1u l=0.5u $ line driver
xdnbn dn_b dn vss vss sg13_lv_nmos w=0.5u l=0.5u $ line driver

* wire loads of the line-driver stacks and the logic nodes
* The node between the series PMOS of a line driver holds only junction capacitance, and a Newton
* iterate there ran away at the first edge after a slow delay ramp.
xwp1x p1x vss cparasitic c=2f
xwb1x b1x vss cparasitic c=2f
xwp1dx p1dx vss cparasitic c=2f
xwb1dx b1dx vss cparasitic c=2f
xwp2x p2x vss cparasitic c=2f
xwb2x b2x vss cparasitic c=2f
xwp2dx p2dx vss cparasitic c=2f
xwb2dx b2dx vss cparasitic c=2f
xwq1 req1 vss cparasitic c=1f
xwq1b req1_b vss cparasitic c=1f
xwq2 req2 vss cparasitic c=1f
xwq2b req2_b vss cparasitic c=1f
xwh1 hold1 vss cparasitic c=1f
xwh2 hold2 vss cparasitic c=1f
xww1 wait1 vss cparasitic c=1f
xwg1 gap1 vss cparasitic c=1f
xwg2 gap2 vss cparasitic c=1f
xwq1x q1x vss cparasitic c=1f
xwq2x q2x vss cparasitic c=1f
xww1x w1x vss cparasitic c=1f
xwh1x h1x vss cparasitic c=1f
xwh2x h2x vss cparasitic c=1f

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
