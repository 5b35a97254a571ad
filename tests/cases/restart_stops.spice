Restart script on a stand-in that stops at the first en fall and never starts again
* expect t90_ns 100 0.001
* A re-enable with no swing reports the whole 100 ns run after its rise as t90.
.func envelope_current(on, env, t) {(on * (t < 105n) - env) * 1p / 10p}
.include tests/cases/restart_standin.inc
.control
set lows = ( 2 4 8 14 30 100 )
source bench/restart.ngs
echo "t90_ns = $t90_worst"
.endc
.end
