* dumsd2 clock edge testbench
.include ../spice/gatelines.sp
.include ../spice/integrator2.sp
.include ../spice/modulator.sp

* vdd, vrefp and vrefn are the corner's, set by the sign-off header
.param tclk=15.625u

* supply, references and clock
vsup vdds 0 pwl(0 0 10u {vdd})
rsup vdds vdd 1
vrp vrps 0 {vrefp}
rrp vrps vrefp 1k
vrn vrns 0 {vrefn}
rrn vrns vrefn 1k
* The clock starts two periods after the ramp. Started after one, the first decision met a
* balanced comparator while the second integrator's common mode was still rising, and the
* typical run stopped in that phase 1 with inputs from 50 Ohm.
vclk clks 0 pulse(0 {vdd} {2*tclk} 5n 5n {tclk/2-5n} {tclk})
rclk clks clk 50

* inputs at both ends of the range from 50 Ohm, where turn-on overlap drains the floating
* capacitors most
vip vips 0 0.8
rip vips vinp 50
vin vins 0 0.3
rin vins vinn 50

* cable and pin capacitance of the sources, 0.5 ns with 50 Ohm. With 50 Ohm alone the typical
* run stopped at the 13th rising clock edge.
cpinp vinp 0 10p
cpinn vinn 0 10p

xmod vinp vinn vrefp vrefn clk dout vdd 0 modulator
cout dout 0 10f

* The first integrator is simulated from its extraction, which names its inner nets
* xsip_gate and so on, so those probes carry the flat names.
.control
set num_threads=1
save xmod.ph1 xmod.ph1_b xmod.ph1d xmod.ph1d_b xmod.ph2 xmod.ph2_b xmod.ph2d xmod.ph2d_b xmod.dp xmod.dn
save xmod.gcm1 xmod.gb1 xmod.gcm2 xmod.gb2 xmod.gcmo xmod.vcm xmod.vcmo xmod.vbref
save xmod.inp xmod.inn xmod.v1p xmod.v1n xmod.v2p xmod.v2n
save xmod.xint1.xsip_gate xmod.xint1.xsip_top xmod.xint1.xsip_bot
save xmod.xint1.xsin_gate xmod.xint1.xsin_top xmod.xint1.xsin_bot
save xmod.xint1.xcm_xs1p_gate xmod.xint1.xcm_xs1p_top xmod.xint1.xcm_xs1p_bot
save xmod.xint1.xcm_xs1n_gate xmod.xint1.xcm_xs1n_top xmod.xint1.xcm_xs1n_bot
save xmod.xint2.xsip.gate xmod.xint2.xsip.top xmod.xint2.xsip.bot
save xmod.xint2.xsin.gate xmod.xint2.xsin.top xmod.xint2.xsin.bot
save xmod.xint2.xcm.xs1p.gate xmod.xint2.xcm.xs1p.top xmod.xint2.xcm.xs1p.bot
save xmod.xint2.xcm.xs1n.gate xmod.xint2.xcm.xs1n.top xmod.xint2.xcm.xs1n.bot
save xmod.xlines.xdcm1.top xmod.xlines.xdcm1.bot xmod.xlines.xdcm2.top xmod.xlines.xdcm2.bot
save xmod.xlines.xdcmo.top xmod.xlines.xdcmo.bot xmod.xlines.xdb1.top xmod.xlines.xdb1.bot
save xmod.xlines.xdb2.top xmod.xlines.xdb2.bot
tran 0.2u 281.25u 0 0.2u uic
set filetype=binary
write clock.raw
rusage all
.endc
.end
