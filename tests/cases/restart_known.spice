Restart script on a stand-in that reaches full swing 23 ps after en crosses half of vsup
* expect t90_ns 0.8564 0.02
* en crosses 0.9 V 0.5 ns after each rise begins, where the 500 MHz cosine passes zero. The
* first half cycle that reaches 90% peaks 1 ns after the rise, and |cos| = 0.9 comes 0.1436 ns
* before that peak, so every start, the first and each re-enable, has t90 = 0.8564 ns.
.func envelope_current(on, env, t) {(on - env) * 1p / 10p}
.include tests/cases/restart_standin.inc
.control
set lows = ( 2 4 8 14 30 100 )
source bench/restart.ngs
echo "t90_ns = $t90_worst"
.endc
.end
