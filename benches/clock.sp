* dumsd2 clock edge testbench
.include ../spice/gatelines.sp
.include ../spice/integrator2.sp
.include ../spice/modulator.sp

* vdd, vrefp and vrefn are the corner's, set by the sign-off header
.param tclk=15.625u vcmin=0.8

* supply, references and clock
vsup vdds 0 pwl(0 0 10u {vdd})
rsup vdds vdd 1
vrp vrps 0 {vrefp}
rrp vrps vrefp 1k
vrn vrns 0 {vrefn}
rrn vrns vrefn 1k
vclk clks 0 pulse(0 {vdd} {tclk} 5n 5n {tclk/2-5n} {tclk})
rclk clks clk 50

* both inputs at one end of the range from 50 Ohm, 0.8 V and then 0.3 V, where turn-on overlap
* drains the floating capacitors most. A common-mode input keeps the loop inside its stable range,
* where +1 of full scale (0.8 V and 0.3 V) drives v2 into the rails within 12 cycles.
vip vips 0 {vcmin}
rip vips vinp 50
vin vins 0 {vcmin}
rin vins vinn 50

* cable and pin capacitance of the sources, 0.5 ns with 50 Ohm
cpinp vinp 0 10p
cpinn vinn 0 10p

xmod vinp vinn vrefp vrefn clk dout vdd 0 modulator
cout dout 0 10f

* saved nodes, kept for both runs across the reset
* The first integrator is simulated from its extraction, which names its inner nets
* xsip_gate and so on, so those probes carry the flat names.
.save v(xmod.ph1) v(xmod.ph1_b) v(xmod.ph1d) v(xmod.ph1d_b) v(xmod.ph2) v(xmod.ph2_b) v(xmod.ph2d) v(xmod.ph2d_b) v(xmod.dp) v(xmod.dn)
.save v(xmod.gcm1) v(xmod.gb1) v(xmod.gcm2) v(xmod.gb2) v(xmod.gcmo) v(xmod.vcm) v(xmod.vcmo) v(xmod.vbref)
.save v(xmod.inp) v(xmod.inn) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n)
.save v(xmod.xint1.xsip_gate) v(xmod.xint1.xsip_top) v(xmod.xint1.xsip_bot)
.save v(xmod.xint1.xsin_gate) v(xmod.xint1.xsin_top) v(xmod.xint1.xsin_bot)
.save v(xmod.xint1.xcm_xs1p_gate) v(xmod.xint1.xcm_xs1p_top) v(xmod.xint1.xcm_xs1p_bot)
.save v(xmod.xint1.xcm_xs1n_gate) v(xmod.xint1.xcm_xs1n_top) v(xmod.xint1.xcm_xs1n_bot)
.save v(xmod.xint2.xsip.gate) v(xmod.xint2.xsip.top) v(xmod.xint2.xsip.bot)
.save v(xmod.xint2.xsin.gate) v(xmod.xint2.xsin.top) v(xmod.xint2.xsin.bot)
.save v(xmod.xint2.xcm.xs1p.gate) v(xmod.xint2.xcm.xs1p.top) v(xmod.xint2.xcm.xs1p.bot)
.save v(xmod.xint2.xcm.xs1n.gate) v(xmod.xint2.xcm.xs1n.top) v(xmod.xint2.xcm.xs1n.bot)
.save v(xmod.xlines.xdcm1.top) v(xmod.xlines.xdcm1.bot) v(xmod.xlines.xdcm2.top) v(xmod.xlines.xdcm2.bot)
.save v(xmod.xlines.xdcmo.top) v(xmod.xlines.xdcmo.bot) v(xmod.xlines.xdb1.top) v(xmod.xlines.xdb1.bot)
.save v(xmod.xlines.xdb2.top) v(xmod.xlines.xdb2.bot)

.control
set num_threads=1
tran 0.2u 281.25u 0 0.2u uic
set filetype=binary
write clock_high.raw
rusage all
alterparam vcmin=0.3
reset
tran 0.2u 281.25u 0 0.2u uic
write clock_low.raw
rusage all
.endc
.end
