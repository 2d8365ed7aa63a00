* pins_pull.sp  current drawn from each code and trim pin held against its pull
*-------------------------------------------------------------------------------
* Pin defaults (Hyad architecture, section 7.3). Every pin is driven through its 10 kohm to the rail
* opposite its default (code 15: F3..F0 high; QT = 10: QT1 high, QT0 low), so each pull carries
* its full current, and the supply's corner sets it. Prints ipull_{pin}_na, the magnitude of the
* current that the pin's driver delivers (the pull plus the gates' leakage), and pull_max_na, the
* largest. A pin that draws under 1 nA has no working pull (the gate leakage alone is up to 0.5 nA
* at ff 70 C): then pull_max_na is withheld and the row fails.
.include fixture.inc
.include ../cells/hyad.spice
.control
set num_threads=1
alterparam code=15
alterparam qt=2
reset
op
let if3 = abs(v(f3d) - v(f3))/10e3*1e9
let if2 = abs(v(f2d) - v(f2))/10e3*1e9
let if1 = abs(v(f1d) - v(f1))/10e3*1e9
let if0 = abs(v(f0d) - v(f0))/10e3*1e9
let iq1 = abs(v(q1d) - v(qt1))/10e3*1e9
let iq0 = abs(v(q0d) - v(qt0))/10e3*1e9
echo "ipull_f3_na = $&if3"
echo "ipull_f2_na = $&if2"
echo "ipull_f1_na = $&if1"
echo "ipull_f0_na = $&if0"
echo "ipull_qt1_na = $&iq1"
echo "ipull_qt0_na = $&iq0"
let ipin = vector(6)
let ipin[0] = if3
let ipin[1] = if2
let ipin[2] = if1
let ipin[3] = if0
let ipin[4] = iq1
let ipin[5] = iq0
let imax = vecmax(ipin)
let imin = vecmin(ipin)
set iminv = $&imin
echo "pull_min_na = $iminv"
if $iminv < 1
  echo "pins_pull: a pin draws $iminv nA, no working pull: no pull_max_na"
else
  echo "pull_max_na = $&imax"
end
.endc
.end
