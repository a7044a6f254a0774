* dumsd2 modulator
.subckt modulator vinp vinn vrefp vrefn clk dout vdd vss

* input resistors that let the switch input follow the plate at turn-on
xrip vinp inp vss rppd w=1u l=38u $ 10 kOhm, limits gate-drain stress of the input switch
xrin vinn inn vss rppd w=1u l=38u $ same

* reference decoupling
xcrp1 vrefp vss cap_cmim w=40.8u l=40.8u $ 2.5 pF unit, 10 pF in all on VREFP
xcrp2 vrefp vss cap_cmim w=40.8u l=40.8u $ unit
xcrp3 vrefp vss cap_cmim w=40.8u l=40.8u $ unit
xcrp4 vrefp vss cap_cmim w=40.8u l=40.8u $ unit
xcrn1 vrefn vss cap_cmim w=40.8u l=40.8u $ 2.5 pF unit, 10 pF in all on VREFN
xcrn2 vrefn vss cap_cmim w=40.8u l=40.8u $ unit
xcrn3 vrefn vss cap_cmim w=40.8u l=40.8u $ unit
xcrn4 vrefn vss cap_cmim w=40.8u l=40.8u $ unit

* supply decoupling, which also keeps the transient from stalling at clock edges
xcdd1 vdd vss cap_cmim w=40.8u l=40.8u $ 2.5 pF unit, 10 pF in all on VDD
xcdd2 vdd vss cap_cmim w=40.8u l=40.8u $ unit
xcdd3 vdd vss cap_cmim w=40.8u l=40.8u $ unit
xcdd4 vdd vss cap_cmim w=40.8u l=40.8u $ unit

* bias and clocks
xbias vdd vss ibias1 ibias2 vbref vrefp vrefn vcm vcmo bias
xclk clk ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b boost1 boost2 d d_b dp dp_b dn dn_b vdd vss clockgen

xlines vcm vcmo vbref ph1 ph1_b ph2 ph2_b ph2d ph2d_b boost1 boost2 gcm1 gcm2 gcmo gb1 gb2 vdd vss gatelines

* loop filter
xint1 inp inn v1p v1n vrefp vrefn vcm vcmo vbref ibias1 ph1d ph1d_b boost1
+ dp dp_b dn dn_b gcm1 gcm2 gcmo gb1 gb2 vdd vss integrator1
xint2 v1p v1n v2p v2n vrefp vrefn vcm vcmo vbref ibias2 ph1d ph1d_b boost1
+ dp dp_b dn dn_b gcm1 gcm2 gcmo gb1 gb2 vdd vss integrator2

* quantizer
xcmp v2p v2n ph1 cmpp cmpn vdd vss comparator
xlat cmpn cmpp d d_b vdd vss srlatch

* output
xbo1 dout_b d vss vss sg13_lv_nmos w=0.3u l=1u $ output buffer, keeps the pin load off the latch
xbo2 dout_b d vdd vdd sg13_lv_pmos w=0.6u l=1u $ same
xbo3 dout dout_b vss vss sg13_lv_nmos w=0.6u l=0.5u $ drives the decimator input and wire
xbo4 dout dout_b vdd vdd sg13_lv_pmos w=1.2u l=0.5u $ same

* estimated wire loads
xwinp inp vss cparasitic c=10f
xwinn inn vss cparasitic c=10f
xwd d vss cparasitic c=10f
xwdb d_b vss cparasitic c=10f
xwcp cmpp vss cparasitic c=3f
xwcn cmpn vss cparasitic c=3f
xwv2p v2p vss cparasitic c=10f
xwv2n v2n vss cparasitic c=10f
xwv1p v1p vss cparasitic c=20f
xwv1n v1n vss cparasitic c=20f
.ends modulator
