Restart script on a stand-in whose every re-enable ramps its swing up over 60 ns
* expect t90_ns 54.96 0.05
* The first start, before 105 ns, is at once. After each later rise the envelope climbs
* linearly from en's half-vsup crossing at 1/60 per ns and stops at 1, so the first
* half cycle that reaches 90% is the one that peaks 55 ns after the rise (envelope 54.5/60),
* and within it the swing crosses 90% of 0.4 V where 0.4 (t - 0.5 ns) / 60 ns |cos| = 0.36.
.func envelope_current(on, env, t) {(t < 105n) ? (on - env) * 1p / 10p : (on > 0.5) ? (env < 1) * 1p / 60n : -env * 1p / 10p}
.include tests/cases/restart_standin.inc
.control
set lows = ( 2 4 8 14 30 100 )
source bench/restart.ngs
echo "t90_ns = $t90_worst"
.endc
.end
