* dumsd2 first-integrator input common-mode testbench
.include ../spice/clockgen.sp
.include ../spice/bias.sp
.include ../spice/gatedrive.sp
.include ../spice/gatelines.sp

.param tclk=15.625u vcmin=0.55 vdiff=10m

* supply, references and clock
vsup vdds 0 pwl(0 0 10u {vdd})
rsup vdds vdd 1
vrp vrps 0 {vrefp}
rrp vrps vrefp 1k
vrn vrns 0 {vrefn}
rrn vrns vrefn 1k
xcdd vdd 0 cap_cmim w=81.6u l=81.6u
xcrp vrefp 0 cap_cmim w=81.6u l=81.6u
xcrn vrefn 0 cap_cmim w=81.6u l=81.6u
vclk clks 0 pulse(0 {vdd} {tclk} 5n 5n {tclk/2-5n} {tclk})
rclk clks clk 50

* small differential input about the common mode, DAC toggled each cycle in the middle of phi1
vip vips 0 {vcmin+vdiff/2}
rip vips inp 10k
vin vins 0 {vcmin-vdiff/2}
rin vins inn 10k
vd ds 0 pulse(0 {vdd} {tclk/4} 5n 5n {tclk-5n} {2*tclk})
rd ds d 1k
vdb dbs 0 pulse({vdd} 0 {tclk/4} 5n 5n {tclk-5n} {2*tclk})
rdb dbs d_b 1k

xbias vdd 0 ibias1 ibias2 vbref vrefp vrefn vcm vcmo bias
xclk clk ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b boost1 boost2 d d_b dp dp_b dn dn_b vdd 0 clockgen
xlines vcm vcmo vbref ph1 ph1_b ph2 ph2_b ph2d ph2d_b boost1 boost2 gcm1 gcm2 gcmo gb1 gb2 vdd 0 gatelines
xint1 inp inn v1p v1n vrefp vrefn vcm vcmo vbref ibias1 ph1d ph1d_b boost1
+ dp dp_b dn dn_b gcm1 gcm2 gcmo gb1 gb2 vdd 0 integrator1

* second integrator's input network as the load on v1
xs2ip v1p tp ph1d ph1d_b boost1 vdd 0 bootswitch
xs2in v1n tn ph1d ph1d_b boost1 vdd 0 bootswitch
xcs2p1 bp tp cap_cmim w=11.5u l=11.5u
xcs2p2 bp tp cap_cmim w=11.5u l=11.5u
xcs2n1 bn tn cap_cmim w=11.5u l=11.5u
xcs2n2 bn tn cap_cmim w=11.5u l=11.5u
xs2tp tp gcmo vcmo 0 sg13_lv_nmos w=0.5u l=0.13u
xs2tn tn gcmo vcmo 0 sg13_lv_nmos w=0.5u l=0.13u
xs2bp bp gcm1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xs2bn bn gcm1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xs2vp bp gcm2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xs2vn bn gcm2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xw2tp tp 0 cparasitic c=40f
xw2tn tn 0 cparasitic c=40f
xwv1p v1p 0 cparasitic c=20f
xwv1n v1n 0 cparasitic c=20f

* clock from one period after the supply ramp starts, then at each input common mode 12 cycles
* to settle and 8 of toggled references to measure, all on one mismatch draw
.control
set num_threads=1
set filetype=binary
save v1p v1n xint1.xp xint1.xn
foreach level 0.30 0.32 0.55 0.78 0.80
  alterparam vcmin=$level
  reset
  tran 0.2u 312.5u 0 0.2u uic
  write commonmode_$level v1p v1n xint1.xp xint1.xn
end
rusage all
.endc
.end
