* dumsd2 power testbench
.include ../spice/gatelines.sp
.include ../spice/integrator2.sp
.include ../spice/modulator.sp

* vdd, vrefp and vrefn are the corner's, set by the sign-off header
.param tclk=15.625u fin=500 amp=0.125 vcmin=0.55

* supply, references and clock
vsup vdds 0 pwl(0 0 10u {vdd})
rsup vdds vdd 1
vrp vrps 0 {vrefp}
rrp vrps vrefp 1k
vrn vrns 0 {vrefn}
rrn vrns vrefn 1k
vclk clks 0 pulse(0 {vdd} {tclk} 5n 5n {tclk/2-5n} {tclk})
rclk clks clk 50

* -6 dBFS differential sine through 10 kOhm a side
vip vips 0 sin({vcmin} {amp} {fin})
rip vips vinp 10k
vin vins 0 sin({vcmin} {-amp} {fin})
rin vins vinn 10k

xmod vinp vinn vrefp vrefn clk dout vdd 0 modulator
cout dout 0 10f

.save v(vdds) i(vsup) v(vrps) i(vrp) v(vrns) i(vrn) v(vips) i(vip) v(vins) i(vin) v(clks) i(vclk)
.tran 0.2u {48*tclk} 0 0.2u uic

* average power over 16 cycles after 32 of warm-up
.meas tran psupply avg par('-v(vdds)*i(vsup)') from={32*tclk} to={48*tclk}
.meas tran prefp avg par('-v(vrps)*i(vrp)') from={32*tclk} to={48*tclk}
.meas tran prefn avg par('-v(vrns)*i(vrn)') from={32*tclk} to={48*tclk}
.meas tran pclock avg par('-v(clks)*i(vclk)') from={32*tclk} to={48*tclk}
.meas tran power_uw param='(psupply+prefp+prefn)*1e6'
.meas tran supply_ua avg par('-i(vsup)*1e6') from={32*tclk} to={48*tclk}
.end
