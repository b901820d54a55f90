quiescent: supply current over one push cycle, 0.9 V code, no load
.param code=9
vdd vdd 0 {vdd}

.include $ROOT/benches/include/tied_pins.inc

* test pin idle, with its pin and cable capacitance
ratest atest 0 1k
catest atest 0 10p

* control lines at their reset level
* LOOP_OPEN is held high for the first 40 ns, because the first samples after the
* operating point see no kickback history and can push or pull by themselves.
vloop_open loop_open 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

xdut vdd 0 vout vref code1 code0 pen3 pen2 pen1 pen0 atest
+ loop_open 0 0 0 q1 q2 regulator_core
.include $ROOT/cells/regulator_core.sp

* The ring is broken at RING2, and the flip-flops settle in the first ring
* periods while LOOP_OPEN is high. The decap's plates are left at zero, so the
* push charges the output to its code in about 0.4 us and the first push burst
* after that comes near 1.4 us at tt.
.ic v(vout)=0.8995
.ic v(xdut.xdetector.ring2)={vdd}
.csparam rise_level={vdd/2} fall_level={0.1*vdd}

.save v(q1) i(vdd)

.tran 1n 4.5u 0 0.3n uic

.control
run

* Without load the pushes come in bursts about 0.4 us long, 0.15 to 0.25 us
* apart, and the bursts about 2.4 us apart. A push event is the first rise
* through half the supply after Q1 has stayed below 10% for 0.5 us, so the
* current is averaged over whole bursts, from one to the last in the run.
let settle = 50n
let quiet = 0.5u
let points = length(time)
let events = 0
let push_first = 0
let push_last = 0
let last_fall = 0
let waiting = 1
let index = 0
while index lt points
  let now = time[index]
  if waiting
    let rising = (v(q1)[index] gt rise_level)*(now gt 1e-9)
    if rising
      let waiting = 0
      let fresh = (now - last_fall gt quiet)*(now gt settle)
      if fresh
        let events = events + 1
        if events = 1
          let push_first = now
        end
        let push_last = now
      end
    end
  else
    if v(q1)[index] lt fall_level
      let waiting = 1
      let last_fall = now
    end
  end
  let index = index + 1
end
echo "events = $&events"

* The detector's share is not separable here. It is idet_ua of the detector
* block bench (benches/blocks/detector.sp), taken with VCMP at VREF.
if events lt 2
  echo "Error: fewer than two push events in the run"
else
  meas tran supply avg i(vdd) from=$&push_first to=$&push_last
  let iq_ua = -supply*1e6
  let cycle_us = (push_last - push_first)/(events - 1)*1e6
  echo "iq_ua = $&iq_ua"
  echo "cycle_us = $&cycle_us"
end
.endc
.end
