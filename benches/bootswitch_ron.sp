Drawn bootstrapped switch on-resistance
.include ../spice/clockgen.sp

* ramp the supply, then clock
vsup vdd_src 0 pwl(0 0 0.5u {vdd})
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 7.8075u 15.625u)
rclk clk_src clk 50
xclock clk ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b boost1 boost2 vdd 0 dp dp_b dn dn_b vdd 0 clockgen

* rest of the modulator on the clock lines
xload1 ph1 0 cparasitic c=30f
xload2 ph1_b 0 cparasitic c=30f
xload3 ph1d 0 cparasitic c=20f
xload4 ph1d_b 0 cparasitic c=20f
xload5 ph2 0 cparasitic c=30f
xload6 ph2_b 0 cparasitic c=30f
xload7 ph2d 0 cparasitic c=30f
xload8 ph2d_b 0 cparasitic c=30f
xload9 boost1 0 cparasitic c=15f
xload10 boost2 0 cparasitic c=25f

* inputs at 0.3, 0.55 and 0.8 V through 10 kOhm
vin1 src1 0 0.3
vin2 src2 0 0.55
vin3 src3 0 0.8
rin1 src1 in1 10k
rin2 src2 in2 10k
rin3 src3 in3 10k
vcm vcm 0 0.55

* switches loaded by Cs1, each with a 1 uA sink through 100 kOhm for the on-resistance
xs1 in1 out1 ph1d ph1d_b boost1 vdd 0 bootswitch
xs2 in2 out2 ph1d ph1d_b boost1 vdd 0 bootswitch
xs3 in3 out3 ph1d ph1d_b boost1 vdd 0 bootswitch
xcs1 vcm out1 cap_cmim w=25.82u l=25.82u
xcs2 vcm out2 cap_cmim w=25.82u l=25.82u
xcs3 vcm out3 cap_cmim w=25.82u l=25.82u
xbp1 out1 0 cparasitic c=100f
xbp2 out2 0 cparasitic c=100f
xbp3 out3 0 cparasitic c=100f
vsink1 sink1 0 0.2
vsink2 sink2 0 0.45
vsink3 sink3 0 0.7
rsink1 out1 sink1 100k
rsink2 out2 sink2 100k
rsink3 out3 sink3 100k

.control
set num_threads=1
save vdd ph1d in1 in2 in3 out1 out2 out3 sink1 sink2 sink3 xs1.gate xs2.gate xs3.gate
tran 10n 126u 0 0.2u

* find the last on phase of ph1d
meas tran v_supply avg v(vdd) from=0.6u to=0.9u
let half = v_supply/2
meas tran t_on when v(ph1d)=half rise=8
meas tran t_off when v(ph1d)=half fall=8
let t_read = t_off - 50n
let t_peak = t_on + 100n

* read each switch near the end of its on phase
meas tran v_in1 find v(in1) at=$&t_read
meas tran v_out1 find v(out1) at=$&t_read
meas tran v_sink1 find v(sink1) at=$&t_read
meas tran g_peak1 max v(xs1.gate) from=$&t_peak to=$&t_read
meas tran g_end1 find v(xs1.gate) at=$&t_read
let ron1 = (v_in1 - v_out1)/(abs(v_out1 - v_sink1)/100e3 + 1e-15)
let droop1 = g_peak1 - g_end1
echo "input $&v_in1 V: on-resistance $&ron1 Ohm, gate $&g_end1 V"

meas tran v_in2 find v(in2) at=$&t_read
meas tran v_out2 find v(out2) at=$&t_read
meas tran v_sink2 find v(sink2) at=$&t_read
meas tran g_peak2 max v(xs2.gate) from=$&t_peak to=$&t_read
meas tran g_end2 find v(xs2.gate) at=$&t_read
let ron2 = (v_in2 - v_out2)/(abs(v_out2 - v_sink2)/100e3 + 1e-15)
let droop2 = g_peak2 - g_end2
echo "input $&v_in2 V: on-resistance $&ron2 Ohm, gate $&g_end2 V"

meas tran v_in3 find v(in3) at=$&t_read
meas tran v_out3 find v(out3) at=$&t_read
meas tran v_sink3 find v(sink3) at=$&t_read
meas tran g_peak3 max v(xs3.gate) from=$&t_peak to=$&t_read
meas tran g_end3 find v(xs3.gate) at=$&t_read
let ron3 = (v_in3 - v_out3)/(abs(v_out3 - v_sink3)/100e3 + 1e-15)
let droop3 = g_peak3 - g_end3
echo "input $&v_in3 V: on-resistance $&ron3 Ohm, gate $&g_end3 V"

* report the worst of the three
let ron = vector(3)
let ron[0] = ron1
let ron[1] = ron2
let ron[2] = ron3
let droop = vector(3)
let droop[0] = droop1
let droop[1] = droop2
let droop[2] = droop3
let ron_max = vecmax(ron)/1e3
let ron_min = vecmin(ron)/1e3
let ron_variation = (ron_max - ron_min)/ron_min*100
let droop_max = vecmax(droop)
echo "ron_max_kohm = $&ron_max"
echo "ron_min_kohm = $&ron_min"
echo "ron_variation_pct = $&ron_variation"
echo "gate_droop_v = $&droop_max"
.endc
.end
