* comparator offset and decision time

* drive the supply and the clock
vsup vdds 0 {vdd}
rsup vdds vdd 1

* decouple vdd on chip
xdec vdd 0 cap_cmim w=20u l=20u

vclk clks 0 pulse(0 {vdd} 7.8125u 5n 5n 7.8075u 15.625u)
rclk clks clk 50

* ramp the input up and down at 0.5 V common mode, then hold +1 mV and -1 mV
* The ramp climbs 4 mV a cycle from -30 mV, turns at +31 mV and falls through samples 2 mV
* apart from the rising ones. Each trip point is read to 2 mV, offset_mv to 1 mV, and
* hysteresis_mv moves in steps of 4 mV (+-2 mV means none was resolved).
vinp sinp 0 pwl(0 0.485 7.815u 0.485 246.096u 0.5155 493.19u 0.483872 495.19u 0.5005 508.815u 0.5005 510.815u 0.4995 526.44u 0.4995)
vinn sinn 0 pwl(0 0.515 7.815u 0.515 246.096u 0.4845 493.19u 0.516128 495.19u 0.4995 508.815u 0.4995 510.815u 0.5005 526.44u 0.5005)
rinp sinp inp 10k
rinn sinn inn 10k

* load the comparator with the SR latch
xcmp inp inn clk outp outn vdd 0 comparator
xlatch outn outp q q_b vdd 0 srlatch

* start the latch in a known state
.ic v(q)=0 v(q_b)={vdd}

.control
set num_threads=1
save v(xcmp.lp) v(xcmp.ln) v(vdd) v(clk) v(q) v(outp) v(outn) v(inp) v(inn) v(sinp) v(sinn)

* Cap the step at 5 ns, because a 0.1 us cap gave decisions at +-2 mV that were not monotonic.
tran 10n 526u 0 5n

let period = 15.625u
let edge = 7.8125u + 2.5n
let half = v(vdd)[0] / 2
let mv = 1000

* sample the input at each clock rise and q 2 us later
let vd = vector(32)
let qs = vector(32)
let k = 0
while k lt 32
  let tk = edge + k * period
  let tq = tk + 2u
  meas tran vpk find v(sinp) at=$&tk
  meas tran vnk find v(sinn) at=$&tk
  meas tran qk find v(q) at=$&tq
  let vdk = (vpk - vnk) * mv
  let vd[k] = vdk
  let qs[k] = qk gt half
  echo "cycle $&k input $&vdk mV q $&qk V"
  let k = k + 1
end

* find the first change of q on the way up and on the way down
let up = 1e9
let down = 1e9
let k = 1
while k lt 16
  if up gt 1e8
    if qs[k] gt 0.5
      if qs[k - 1] lt 0.5
        let up = (vd[k] + vd[k - 1]) / 2
      end
    end
  end
  let k = k + 1
end
let k = 16
while k lt 32
  if down gt 1e8
    if qs[k] lt 0.5
      if qs[k - 1] gt 0.5
        let down = (vd[k] + vd[k - 1]) / 2
      end
    end
  end
  let k = k + 1
end

* time the decisions at +1 mV and -1 mV to a latch spread of half the supply
let spread = abs(v(xcmp.lp) - v(xcmp.ln))
let slowest = 0
let k = 32
while k lt 34
  let tk = edge + k * period
  let tdecide = 0
  meas tran tdecide when spread=$&half rise=1 from=$&tk
  let tfall = tdecide - tk
  if tfall lt 0
    let slowest = 1
  end
  if tfall gt slowest
    let slowest = tfall
  end
  let k = k + 1
end

* measure the differential kickback at the inputs
let kick = vecmax(abs(v(inp) - v(inn) - v(sinp) + v(sinn)))

* print the figures only when both trip points were found
if up lt 1e8
  if down lt 1e8
    let offset = (up + down) / 2
    let hysteresis = up - down
    echo "offset_mv = $&offset"
    echo "hysteresis_mv = $&hysteresis"
  else
    echo "error: q never fell on the way down"
  end
else
  echo "error: q never rose on the way up"
end
let kickmv = kick * 1000
if slowest lt 1
  let decision = slowest * 1e9
  echo "decision_ns = $&decision"
else
  echo "error: a decision at 1 mV was not reached"
end
echo "kickback_mv = $&kickmv"
.endc

.end
