Duty-loop script with the n side of its probe left open must fail
* expect failure
.param t_tones=1n gain=10 pole1=5meg pole2=40meg
.include bench/duty_loop_probe.spice
Einput first 0 load_p load_n 1
Rfirst first lag1 1k
Cfirst lag1 0 {1 / (6.2831853 * 1k * pole1)}
Ebetween second 0 lag1 0 1
Rsecond second lag2 1k
Csecond lag2 0 {1 / (6.2831853 * 1k * pole2)}
Edrive drive_p 0 lag2 0 {-gain}
.control
source bench/duty_loop.ngs
.endc
.end
