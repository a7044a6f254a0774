OTA loop gain in the integrator networks
.include ../spice/integrator1.sp
.include ../spice/integrator2.sp

* backward Euler, because gear-2 stalls at the clock edges of the full loop
.option maxord=1
* 20 fF of wire load on every node, as in the whole-modulator benches: it keeps the
* kit's PSP iterates bounded in the clocked transient and stays in the ac loops
.option cshunt=2e-14

.param vdd=1.0 vrefp=0.8 vrefn=0.3
.param tclk=15.625u vcmin=0.55 clkdc=0 vadd=0 ra=1e12 rb1=1e12 rb2=1e12
.param h1xn=0 h1xp=0 h1cmfb=0 h1gcm1=0 h1xsipgate=0 h1xsingate=0 h1xcmgb1=0 h1xcmxs1pgate=0 h1xcmxs1ngate=0 h1gcm2x=0 h1xcmgo2x=0 h1xcmgb2x=0 h2xn=0 h2xp=0 h2cmfb=0 h2gcm1=0 h2xsipgate=0 h2xsingate=0 h2xcmgb1=0 h2xcmxs1pgate=0 h2xcmxs1ngate=0 h2gcm2x=0 h2gcmox=0 h2xcmgo2x=0 h2xcmgb2x=0 hnb=0 hd=0 hdb=0

* supply ramp, references and clock
vsup vramp 0 pwl(0 0 10u {vdd})
vadd vdds vramp dc {vadd}
rsup vdds vdd 1
vrp vrps 0 {vrefp}
rrp vrps vrefp 1k
vrn vrns 0 {vrefn}
rrn vrns vrefn 1k
xcrp vrefp 0 cap_cmim w=81.6u l=81.6u
xcrn vrefn 0 cap_cmim w=81.6u l=81.6u
vclk clks 0 dc {clkdc*vdd} pulse(0 {vdd} 20.5u 5n 5n {tclk/2-5n} {tclk})
rclk clks clk 50

* zero input through 10 kOhm a side
vip vips 0 {vcmin}
rip vips inp 10k
vin vins 0 {vcmin}
rin vins inn 10k

* blocks of the loop
xbias vdd 0 ibias1 ibias2 vbref vrefp vrefn vcm vcmo bias
xclk clk ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b boost1 boost2 d d_b dp dp_b dn dn_b vdd 0 clockgen
xint1 inp inn v1p v1n vrefp vrefn vcm vcmo vbref ibias1 ph1 ph1_b ph1d ph1d_b
+ ph2 ph2_b ph2d ph2d_b boost1 boost2 dp dp_b dn dn_b vdd 0 gn1 gp1 xn1 xp1 cmo1 cmfb1 integrator1_open
xint2 v1p v1n v2p v2n vrefp vrefn vcm vcmo vbref ibias2 ph1 ph1_b ph1d ph1d_b
+ ph2 ph2_b ph2d ph2d_b boost1 boost2 dp dp_b dn dn_b vdd 0 gn2 gp2 xn2 xp2 cmo2 cmfb2 integrator2_open
xcmp v2p v2n ph1 cmpp cmpn vdd 0 comparator
xlat cmpn cmpp d d_b vdd 0 srlatch

* wire loads as in the modulator
xwd d 0 cparasitic c=10f
xwdb d_b 0 cparasitic c=10f
xwcmpp cmpp 0 cparasitic c=3f
xwcmpn cmpn 0 cparasitic c=3f
xwv2p v2p 0 cparasitic c=10f
xwv2n v2n 0 cparasitic c=10f
xwv1p v1p 0 cparasitic c=20f
xwv1n v1n 0 cparasitic c=20f

* loop breaks, zero outside the ac steps
vin1 gn1 xn1 dc 0 ac 0
vip1 gp1 xp1 dc 0 ac 0
iin1 0 gn1 dc 0 ac 0
iip1 0 gp1 dc 0 ac 0
vic1 cmo1 cmfb1 dc 0 ac 0
iic1 0 cmo1 dc 0 ac 0
vin2 gn2 xn2 dc 0 ac 0
vip2 gp2 xp2 dc 0 ac 0
iin2 0 gn2 dc 0 ac 0
iip2 0 gp2 dc 0 ac 0
vic2 cmo2 cmfb2 dc 0 ac 0
iic2 0 cmo2 dc 0 ac 0

* holds for the ac steps, open in the transient
l1xn xn1 k1xn 1G
r1xn k1xn s1xn {ra}
v1xn s1xn 0 {h1xn}
l1xp xp1 k1xp 1G
r1xp k1xp s1xp {ra}
v1xp s1xp 0 {h1xp}
l1cmfb cmfb1 k1cmfb 1G
r1cmfb k1cmfb s1cmfb {ra}
v1cmfb s1cmfb 0 {h1cmfb}
l1gcm1 xint1.gcm1 k1gcm1 1G
r1gcm1 k1gcm1 s1gcm1 {rb1}
v1gcm1 s1gcm1 0 {h1gcm1}
l1xsipgate xint1.xsip.gate k1xsipgate 1G
r1xsipgate k1xsipgate s1xsipgate {rb1}
v1xsipgate s1xsipgate 0 {h1xsipgate}
l1xsingate xint1.xsin.gate k1xsingate 1G
r1xsingate k1xsingate s1xsingate {rb1}
v1xsingate s1xsingate 0 {h1xsingate}
l1xcmgb1 xint1.xcm.gb1 k1xcmgb1 1G
r1xcmgb1 k1xcmgb1 s1xcmgb1 {rb1}
v1xcmgb1 s1xcmgb1 0 {h1xcmgb1}
l1xcmxs1pgate xint1.xcm.xs1p.gate k1xcmxs1pgate 1G
r1xcmxs1pgate k1xcmxs1pgate s1xcmxs1pgate {rb1}
v1xcmxs1pgate s1xcmxs1pgate 0 {h1xcmxs1pgate}
l1xcmxs1ngate xint1.xcm.xs1n.gate k1xcmxs1ngate 1G
r1xcmxs1ngate k1xcmxs1ngate s1xcmxs1ngate {rb1}
v1xcmxs1ngate s1xcmxs1ngate 0 {h1xcmxs1ngate}
l1gcm2x xint1.gcm2 k1gcm2x 1G
r1gcm2x k1gcm2x s1gcm2x {rb2}
v1gcm2x s1gcm2x 0 {h1gcm2x}
l1xcmgo2x xint1.xcm.go2 k1xcmgo2x 1G
r1xcmgo2x k1xcmgo2x s1xcmgo2x {rb2}
v1xcmgo2x s1xcmgo2x 0 {h1xcmgo2x}
l1xcmgb2x xint1.xcm.gb2 k1xcmgb2x 1G
r1xcmgb2x k1xcmgb2x s1xcmgb2x {rb2}
v1xcmgb2x s1xcmgb2x 0 {h1xcmgb2x}
l2xn xn2 k2xn 1G
r2xn k2xn s2xn {ra}
v2xn s2xn 0 {h2xn}
l2xp xp2 k2xp 1G
r2xp k2xp s2xp {ra}
v2xp s2xp 0 {h2xp}
l2cmfb cmfb2 k2cmfb 1G
r2cmfb k2cmfb s2cmfb {ra}
v2cmfb s2cmfb 0 {h2cmfb}
l2gcm1 xint2.gcm1 k2gcm1 1G
r2gcm1 k2gcm1 s2gcm1 {rb1}
v2gcm1 s2gcm1 0 {h2gcm1}
l2xsipgate xint2.xsip.gate k2xsipgate 1G
r2xsipgate k2xsipgate s2xsipgate {rb1}
v2xsipgate s2xsipgate 0 {h2xsipgate}
l2xsingate xint2.xsin.gate k2xsingate 1G
r2xsingate k2xsingate s2xsingate {rb1}
v2xsingate s2xsingate 0 {h2xsingate}
l2xcmgb1 xint2.xcm.gb1 k2xcmgb1 1G
r2xcmgb1 k2xcmgb1 s2xcmgb1 {rb1}
v2xcmgb1 s2xcmgb1 0 {h2xcmgb1}
l2xcmxs1pgate xint2.xcm.xs1p.gate k2xcmxs1pgate 1G
r2xcmxs1pgate k2xcmxs1pgate s2xcmxs1pgate {rb1}
v2xcmxs1pgate s2xcmxs1pgate 0 {h2xcmxs1pgate}
l2xcmxs1ngate xint2.xcm.xs1n.gate k2xcmxs1ngate 1G
r2xcmxs1ngate k2xcmxs1ngate s2xcmxs1ngate {rb1}
v2xcmxs1ngate s2xcmxs1ngate 0 {h2xcmxs1ngate}
l2gcm2x xint2.gcm2 k2gcm2x 1G
r2gcm2x k2gcm2x s2gcm2x {rb2}
v2gcm2x s2gcm2x 0 {h2gcm2x}
l2gcmox xint2.gcmo k2gcmox 1G
r2gcmox k2gcmox s2gcmox {rb2}
v2gcmox s2gcmox 0 {h2gcmox}
l2xcmgo2x xint2.xcm.go2 k2xcmgo2x 1G
r2xcmgo2x k2xcmgo2x s2xcmgo2x {rb2}
v2xcmgo2x s2xcmgo2x 0 {h2xcmgo2x}
l2xcmgb2x xint2.xcm.gb2 k2xcmgb2x 1G
r2xcmgb2x k2xcmgb2x s2xcmgb2x {rb2}
v2xcmgb2x s2xcmgb2x 0 {h2xcmgb2x}
lnb xbias.nb knb 1G
rnb knb snb {ra}
vnb snb 0 {hnb}
ld d kd 1G
rd kd sd {ra}
vd sd 0 {hd}
ldb d_b kdb 1G
rdb kdb sdb {ra}
vdb sdb 0 {hdb}

.control
set num_threads=1
save vdds v1p v1n v2p v2n vcmo cmfb1 cmfb2 gn1 gp1 gn2 gp2 cmo1 cmo2 vin1#branch vip1#branch vin2#branch vip2#branch vic1#branch vic2#branch xn1 xp1 xint1.gcm1 xint1.xsip.gate xint1.xsin.gate xint1.xcm.gb1 xint1.xcm.xs1p.gate xint1.xcm.xs1n.gate xint1.gcm2 xint1.xcm.go2 xint1.xcm.gb2 xn2 xp2 xint2.gcm1 xint2.xsip.gate xint2.xsin.gate xint2.xcm.gb1 xint2.xcm.xs1p.gate xint2.xcm.xs1n.gate xint2.gcm2 xint2.gcmo xint2.xcm.go2 xint2.xcm.gb2 xbias.nb d d_b
tran 0.2u 0.0002705 0 0.2u

* sample the settled nodes at the end of each phase
meas tran h1xn_1 find v(xn1) at=0.000262388
set h1xn_1 = $&h1xn_1
meas tran h1xp_1 find v(xp1) at=0.000262388
set h1xp_1 = $&h1xp_1
meas tran h1cmfb_1 find v(cmfb1) at=0.000262388
set h1cmfb_1 = $&h1cmfb_1
meas tran h1gcm1_1 find v(xint1.gcm1) at=0.000262388
set h1gcm1_1 = $&h1gcm1_1
meas tran h1xsipgate_1 find v(xint1.xsip.gate) at=0.000262388
set h1xsipgate_1 = $&h1xsipgate_1
meas tran h1xsingate_1 find v(xint1.xsin.gate) at=0.000262388
set h1xsingate_1 = $&h1xsingate_1
meas tran h1xcmgb1_1 find v(xint1.xcm.gb1) at=0.000262388
set h1xcmgb1_1 = $&h1xcmgb1_1
meas tran h1xcmxs1pgate_1 find v(xint1.xcm.xs1p.gate) at=0.000262388
set h1xcmxs1pgate_1 = $&h1xcmxs1pgate_1
meas tran h1xcmxs1ngate_1 find v(xint1.xcm.xs1n.gate) at=0.000262388
set h1xcmxs1ngate_1 = $&h1xcmxs1ngate_1
meas tran h1gcm2x_1 find v(xint1.gcm2) at=0.000262388
set h1gcm2x_1 = $&h1gcm2x_1
meas tran h1xcmgo2x_1 find v(xint1.xcm.go2) at=0.000262388
set h1xcmgo2x_1 = $&h1xcmgo2x_1
meas tran h1xcmgb2x_1 find v(xint1.xcm.gb2) at=0.000262388
set h1xcmgb2x_1 = $&h1xcmgb2x_1
meas tran h2xn_1 find v(xn2) at=0.000262388
set h2xn_1 = $&h2xn_1
meas tran h2xp_1 find v(xp2) at=0.000262388
set h2xp_1 = $&h2xp_1
meas tran h2cmfb_1 find v(cmfb2) at=0.000262388
set h2cmfb_1 = $&h2cmfb_1
meas tran h2gcm1_1 find v(xint2.gcm1) at=0.000262388
set h2gcm1_1 = $&h2gcm1_1
meas tran h2xsipgate_1 find v(xint2.xsip.gate) at=0.000262388
set h2xsipgate_1 = $&h2xsipgate_1
meas tran h2xsingate_1 find v(xint2.xsin.gate) at=0.000262388
set h2xsingate_1 = $&h2xsingate_1
meas tran h2xcmgb1_1 find v(xint2.xcm.gb1) at=0.000262388
set h2xcmgb1_1 = $&h2xcmgb1_1
meas tran h2xcmxs1pgate_1 find v(xint2.xcm.xs1p.gate) at=0.000262388
set h2xcmxs1pgate_1 = $&h2xcmxs1pgate_1
meas tran h2xcmxs1ngate_1 find v(xint2.xcm.xs1n.gate) at=0.000262388
set h2xcmxs1ngate_1 = $&h2xcmxs1ngate_1
meas tran h2gcm2x_1 find v(xint2.gcm2) at=0.000262388
set h2gcm2x_1 = $&h2gcm2x_1
meas tran h2gcmox_1 find v(xint2.gcmo) at=0.000262388
set h2gcmox_1 = $&h2gcmox_1
meas tran h2xcmgo2x_1 find v(xint2.xcm.go2) at=0.000262388
set h2xcmgo2x_1 = $&h2xcmgo2x_1
meas tran h2xcmgb2x_1 find v(xint2.xcm.gb2) at=0.000262388
set h2xcmgb2x_1 = $&h2xcmgb2x_1
meas tran hnb_1 find v(xbias.nb) at=0.000262388
set hnb_1 = $&hnb_1
meas tran hd_1 find v(d) at=0.000262388
set hd_1 = $&hd_1
meas tran hdb_1 find v(d_b) at=0.000262388
set hdb_1 = $&hdb_1
meas tran h1xn_2 find v(xn1) at=0.0002702
set h1xn_2 = $&h1xn_2
meas tran h1xp_2 find v(xp1) at=0.0002702
set h1xp_2 = $&h1xp_2
meas tran h1cmfb_2 find v(cmfb1) at=0.0002702
set h1cmfb_2 = $&h1cmfb_2
meas tran h1gcm1_2 find v(xint1.gcm1) at=0.0002702
set h1gcm1_2 = $&h1gcm1_2
meas tran h1xsipgate_2 find v(xint1.xsip.gate) at=0.0002702
set h1xsipgate_2 = $&h1xsipgate_2
meas tran h1xsingate_2 find v(xint1.xsin.gate) at=0.0002702
set h1xsingate_2 = $&h1xsingate_2
meas tran h1xcmgb1_2 find v(xint1.xcm.gb1) at=0.0002702
set h1xcmgb1_2 = $&h1xcmgb1_2
meas tran h1xcmxs1pgate_2 find v(xint1.xcm.xs1p.gate) at=0.0002702
set h1xcmxs1pgate_2 = $&h1xcmxs1pgate_2
meas tran h1xcmxs1ngate_2 find v(xint1.xcm.xs1n.gate) at=0.0002702
set h1xcmxs1ngate_2 = $&h1xcmxs1ngate_2
meas tran h1gcm2x_2 find v(xint1.gcm2) at=0.0002702
set h1gcm2x_2 = $&h1gcm2x_2
meas tran h1xcmgo2x_2 find v(xint1.xcm.go2) at=0.0002702
set h1xcmgo2x_2 = $&h1xcmgo2x_2
meas tran h1xcmgb2x_2 find v(xint1.xcm.gb2) at=0.0002702
set h1xcmgb2x_2 = $&h1xcmgb2x_2
meas tran h2xn_2 find v(xn2) at=0.0002702
set h2xn_2 = $&h2xn_2
meas tran h2xp_2 find v(xp2) at=0.0002702
set h2xp_2 = $&h2xp_2
meas tran h2cmfb_2 find v(cmfb2) at=0.0002702
set h2cmfb_2 = $&h2cmfb_2
meas tran h2gcm1_2 find v(xint2.gcm1) at=0.0002702
set h2gcm1_2 = $&h2gcm1_2
meas tran h2xsipgate_2 find v(xint2.xsip.gate) at=0.0002702
set h2xsipgate_2 = $&h2xsipgate_2
meas tran h2xsingate_2 find v(xint2.xsin.gate) at=0.0002702
set h2xsingate_2 = $&h2xsingate_2
meas tran h2xcmgb1_2 find v(xint2.xcm.gb1) at=0.0002702
set h2xcmgb1_2 = $&h2xcmgb1_2
meas tran h2xcmxs1pgate_2 find v(xint2.xcm.xs1p.gate) at=0.0002702
set h2xcmxs1pgate_2 = $&h2xcmxs1pgate_2
meas tran h2xcmxs1ngate_2 find v(xint2.xcm.xs1n.gate) at=0.0002702
set h2xcmxs1ngate_2 = $&h2xcmxs1ngate_2
meas tran h2gcm2x_2 find v(xint2.gcm2) at=0.0002702
set h2gcm2x_2 = $&h2gcm2x_2
meas tran h2gcmox_2 find v(xint2.gcmo) at=0.0002702
set h2gcmox_2 = $&h2gcmox_2
meas tran h2xcmgo2x_2 find v(xint2.xcm.go2) at=0.0002702
set h2xcmgo2x_2 = $&h2xcmgo2x_2
meas tran h2xcmgb2x_2 find v(xint2.xcm.gb2) at=0.0002702
set h2xcmgb2x_2 = $&h2xcmgb2x_2
meas tran hnb_2 find v(xbias.nb) at=0.0002702
set hnb_2 = $&hnb_2
meas tran hd_2 find v(d) at=0.0002702
set hd_2 = $&hd_2
meas tran hdb_2 find v(d_b) at=0.0002702
set hdb_2 = $&hdb_2
let cm1 = (v(v1p)+v(v1n))/2
let cm2 = (v(v2p)+v(v2n))/2
meas tran cm1_tran find cm1 at=0.0002702
meas tran cm2_tran find cm2 at=0.0002702
meas tran vcmo_tran find v(vcmo) at=0.0002702
meas tran vdd_tran find v(vdds) at=0.0002702
set vdd_tran = $&vdd_tran

* freeze phi1, hold the sampled nodes
alterparam clkdc=1
alterparam vadd=$vdd_tran
alterparam ra=1
alterparam rb1=1
alterparam rb2=1e12
alterparam h1xn=$h1xn_1
alterparam h1xp=$h1xp_1
alterparam h1cmfb=$h1cmfb_1
alterparam h1gcm1=$h1gcm1_1
alterparam h1xsipgate=$h1xsipgate_1
alterparam h1xsingate=$h1xsingate_1
alterparam h1xcmgb1=$h1xcmgb1_1
alterparam h1xcmxs1pgate=$h1xcmxs1pgate_1
alterparam h1xcmxs1ngate=$h1xcmxs1ngate_1
alterparam h1gcm2x=$h1gcm2x_1
alterparam h1xcmgo2x=$h1xcmgo2x_1
alterparam h1xcmgb2x=$h1xcmgb2x_1
alterparam h2xn=$h2xn_1
alterparam h2xp=$h2xp_1
alterparam h2cmfb=$h2cmfb_1
alterparam h2gcm1=$h2gcm1_1
alterparam h2xsipgate=$h2xsipgate_1
alterparam h2xsingate=$h2xsingate_1
alterparam h2xcmgb1=$h2xcmgb1_1
alterparam h2xcmxs1pgate=$h2xcmxs1pgate_1
alterparam h2xcmxs1ngate=$h2xcmxs1ngate_1
alterparam h2gcm2x=$h2gcm2x_1
alterparam h2gcmox=$h2gcmox_1
alterparam h2xcmgo2x=$h2xcmgo2x_1
alterparam h2xcmgb2x=$h2xcmgb2x_1
alterparam hnb=$hnb_1
alterparam hd=$hd_1
alterparam hdb=$hdb_1
reset
option rshunt=1e12 gmin=1e-11
op
let cm1_ac1 = (v(v1p)+v(v1n))/2
let cm2_ac1 = (v(v2p)+v(v2n))/2
let cmfb1_ac1 = v(cmfb1)
let cmfb2_ac1 = v(cmfb2)
set cm1_ac1 = $&cm1_ac1
set cm2_ac1 = $&cm2_ac1
set cmfb1_ac1 = $&cmfb1_ac1
set cmfb2_ac1 = $&cmfb2_ac1
alter vin1 ac=0.5
alter vip1 ac=-0.5
ac dec 20 10 100meg
let tv = -(v(xn1)-v(xp1))/(v(gn1)-v(gp1))
let gain = db((v(v1p)-v(v1n))/(v(gn1)-v(gp1)))
alter vin1 ac=0
alter vip1 ac=0
alter iin1 ac=0.5
alter iip1 ac=-0.5
ac dec 20 10 100meg
let id = i(vin1)-i(vip1)
alter iin1 ac=0
alter iip1 ac=0
let ti = id/(1-id)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
wrdata loop_ota1_phi1.txt t
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc_ota1_phi1 = 0
let ph_ota1_phi1 = -180
meas ac fc_ota1_phi1 when tdb=0 fall=1
meas ac ph_ota1_phi1 find tph when tdb=0 fall=1
* wrap the phase into (-360, 0], since cph can start at 360 and read a margin 360 too high
let pm_ota1_phi1 = 180+ph_ota1_phi1-360*ceil(ph_ota1_phi1/360)
set pm_ota1_phi1 = $&pm_ota1_phi1
set fc_ota1_phi1 = $&fc_ota1_phi1
let a_ota1_phi1 = ac1.gain[0]
set a_ota1_phi1 = $&a_ota1_phi1
alter vin2 ac=0.5
alter vip2 ac=-0.5
ac dec 20 10 100meg
let tv = -(v(xn2)-v(xp2))/(v(gn2)-v(gp2))
let gain = db((v(v2p)-v(v2n))/(v(gn2)-v(gp2)))
alter vin2 ac=0
alter vip2 ac=0
alter iin2 ac=0.5
alter iip2 ac=-0.5
ac dec 20 10 100meg
let id = i(vin2)-i(vip2)
alter iin2 ac=0
alter iip2 ac=0
let ti = id/(1-id)
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
wrdata loop_ota2_phi1.txt t
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc_ota2_phi1 = 0
let ph_ota2_phi1 = -180
meas ac fc_ota2_phi1 when tdb=0 fall=1
meas ac ph_ota2_phi1 find tph when tdb=0 fall=1
let pm_ota2_phi1 = 180+ph_ota2_phi1-360*ceil(ph_ota2_phi1/360)
set pm_ota2_phi1 = $&pm_ota2_phi1
set fc_ota2_phi1 = $&fc_ota2_phi1
let a_ota2_phi1 = ac3.gain[0]
set a_ota2_phi1 = $&a_ota2_phi1

* freeze phi2, hold the sampled nodes
alterparam clkdc=0
alterparam vadd=$vdd_tran
alterparam ra=1
alterparam rb1=1e12
alterparam rb2=1
alterparam h1xn=$h1xn_2
alterparam h1xp=$h1xp_2
alterparam h1cmfb=$h1cmfb_2
alterparam h1gcm1=$h1gcm1_2
alterparam h1xsipgate=$h1xsipgate_2
alterparam h1xsingate=$h1xsingate_2
alterparam h1xcmgb1=$h1xcmgb1_2
alterparam h1xcmxs1pgate=$h1xcmxs1pgate_2
alterparam h1xcmxs1ngate=$h1xcmxs1ngate_2
alterparam h1gcm2x=$h1gcm2x_2
alterparam h1xcmgo2x=$h1xcmgo2x_2
alterparam h1xcmgb2x=$h1xcmgb2x_2
alterparam h2xn=$h2xn_2
alterparam h2xp=$h2xp_2
alterparam h2cmfb=$h2cmfb_2
alterparam h2gcm1=$h2gcm1_2
alterparam h2xsipgate=$h2xsipgate_2
alterparam h2xsingate=$h2xsingate_2
alterparam h2xcmgb1=$h2xcmgb1_2
alterparam h2xcmxs1pgate=$h2xcmxs1pgate_2
alterparam h2xcmxs1ngate=$h2xcmxs1ngate_2
alterparam h2gcm2x=$h2gcm2x_2
alterparam h2gcmox=$h2gcmox_2
alterparam h2xcmgo2x=$h2xcmgo2x_2
alterparam h2xcmgb2x=$h2xcmgb2x_2
alterparam hnb=$hnb_2
alterparam hd=$hd_2
alterparam hdb=$hdb_2
reset
option rshunt=1e12 gmin=1e-11
op
let cm1_ac2 = (v(v1p)+v(v1n))/2
let cm2_ac2 = (v(v2p)+v(v2n))/2
let cmfb1_ac2 = v(cmfb1)
let cmfb2_ac2 = v(cmfb2)
set cm1_ac2 = $&cm1_ac2
set cm2_ac2 = $&cm2_ac2
set cmfb1_ac2 = $&cmfb1_ac2
set cmfb2_ac2 = $&cmfb2_ac2
alter vin1 ac=0.5
alter vip1 ac=-0.5
ac dec 20 10 100meg
let tv = -(v(xn1)-v(xp1))/(v(gn1)-v(gp1))
let gain = db((v(v1p)-v(v1n))/(v(gn1)-v(gp1)))
alter vin1 ac=0
alter vip1 ac=0
alter iin1 ac=0.5
alter iip1 ac=-0.5
ac dec 20 10 100meg
let id = i(vin1)-i(vip1)
alter iin1 ac=0
alter iip1 ac=0
let ti = id/(1-id)
let t = (ac5.tv*ti-1)/(ac5.tv+ti+2)
wrdata loop_ota1_phi2.txt t
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc_ota1_phi2 = 0
let ph_ota1_phi2 = -180
meas ac fc_ota1_phi2 when tdb=0 fall=1
meas ac ph_ota1_phi2 find tph when tdb=0 fall=1
let pm_ota1_phi2 = 180+ph_ota1_phi2-360*ceil(ph_ota1_phi2/360)
set pm_ota1_phi2 = $&pm_ota1_phi2
set fc_ota1_phi2 = $&fc_ota1_phi2
let a_ota1_phi2 = ac5.gain[0]
set a_ota1_phi2 = $&a_ota1_phi2
alter vin2 ac=0.5
alter vip2 ac=-0.5
ac dec 20 10 100meg
let tv = -(v(xn2)-v(xp2))/(v(gn2)-v(gp2))
let gain = db((v(v2p)-v(v2n))/(v(gn2)-v(gp2)))
alter vin2 ac=0
alter vip2 ac=0
alter iin2 ac=0.5
alter iip2 ac=-0.5
ac dec 20 10 100meg
let id = i(vin2)-i(vip2)
alter iin2 ac=0
alter iip2 ac=0
let ti = id/(1-id)
let t = (ac7.tv*ti-1)/(ac7.tv+ti+2)
wrdata loop_ota2_phi2.txt t
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc_ota2_phi2 = 0
let ph_ota2_phi2 = -180
meas ac fc_ota2_phi2 when tdb=0 fall=1
meas ac ph_ota2_phi2 find tph when tdb=0 fall=1
let pm_ota2_phi2 = 180+ph_ota2_phi2-360*ceil(ph_ota2_phi2/360)
set pm_ota2_phi2 = $&pm_ota2_phi2
set fc_ota2_phi2 = $&fc_ota2_phi2
let a_ota2_phi2 = ac7.gain[0]
set a_ota2_phi2 = $&a_ota2_phi2

* report the worst loop once, the others by name
compose margins values $pm_ota1_phi1 $pm_ota2_phi1 $pm_ota1_phi2 $pm_ota2_phi2
compose gains values $a_ota1_phi1 $a_ota2_phi1 $a_ota1_phi2 $a_ota2_phi2
let worst_gain = vecmin(gains)
echo "dc_gain_db = $&worst_gain"
let worst_margin = vecmin(margins)
echo "ngspice_margin_deg = $&worst_margin"
echo "pm_ota1_phi1 = $pm_ota1_phi1"
echo "fc_ota1_phi1_hz = $fc_ota1_phi1"
echo "gain_ota1_phi1_db = $a_ota1_phi1"
echo "pm_ota2_phi1 = $pm_ota2_phi1"
echo "fc_ota2_phi1_hz = $fc_ota2_phi1"
echo "gain_ota2_phi1_db = $a_ota2_phi1"
echo "pm_ota1_phi2 = $pm_ota1_phi2"
echo "fc_ota1_phi2_hz = $fc_ota1_phi2"
echo "gain_ota1_phi2_db = $a_ota1_phi2"
echo "pm_ota2_phi2 = $pm_ota2_phi2"
echo "fc_ota2_phi2_hz = $fc_ota2_phi2"
echo "gain_ota2_phi2_db = $a_ota2_phi2"
echo "cm1_ac_phi1 = $cm1_ac1"
echo "cm2_ac_phi1 = $cm2_ac1"
echo "cmfb1_ac_phi1 = $cmfb1_ac1"
echo "cmfb2_ac_phi1 = $cmfb2_ac1"
echo "cm1_ac_phi2 = $cm1_ac2"
echo "cm2_ac_phi2 = $cm2_ac2"
echo "cmfb1_ac_phi2 = $cmfb1_ac2"
echo "cmfb2_ac_phi2 = $cmfb2_ac2"
setplot tran1
echo "cm1_tran = $&cm1_tran"
echo "cm2_tran = $&cm2_tran"
echo "vcmo_tran = $&vcmo_tran"
.endc
.end
