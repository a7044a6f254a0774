* dumsd2 start-up testbench
.include ../spice/gatelines.sp
.include ../spice/integrator2.sp
.include ../spice/modulator.sp

* vdd, vrefp and vrefn are the corner's, set by the sign-off header
.param tclk=15.625u vcmin=0.55

* supply ramp, references and clock
vsup vdds 0 pwl(0 0 10u {vdd})
rsup vdds vdd 1
vrp vrps 0 {vrefp}
rrp vrps vrefp 1k
vrn vrns 0 {vrefn}
rrn vrns vrefn 1k
vclk clks 0 pulse(0 {vdd} {tclk} 5n 5n {tclk/2-5n} {tclk})
rclk clks clk 50

* zero input through 10 kOhm a side
vip vips 0 {vcmin}
rip vips vinp 10k
vin vins 0 {vcmin}
rin vins vinn 10k

xmod vinp vinn vrefp vrefn clk dout vdd 0 modulator
cout dout 0 10f

* every capacitor uncharged and the bias at zero current
.control
set num_threads=1
save xmod.v1p xmod.v1n xmod.v2p xmod.v2n @n.xmod.xbias.xo1.nsg13_lv_pmos[ids]
tran 0.2u 468.75u 0 0.2u uic
set filetype=binary
write startup.raw xmod.v1p xmod.v1n xmod.v2p xmod.v2n @n.xmod.xbias.xo1.nsg13_lv_pmos[ids]
rusage all
.endc
.end
