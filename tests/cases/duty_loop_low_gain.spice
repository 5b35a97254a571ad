Duty-loop script on a loop whose gain is under one at every tone
* expect pm_deg 0 0.001
* expect ugf_mhz 0 0.001
* expect gain_low 0.7090 0.005
* The loop of duty_loop_known at a fifth of its gain. Its crossing lies below the lowest tone, so
* no margin can be shown and the script reports none.
.param t_tones=1n gain=2 pole1=5meg pole2=40meg
.include bench/duty_loop_probe.spice
Einput first 0 load_p load_n 1
Rfirst first lag1 1k
Cfirst lag1 0 {1 / (6.2831853 * 1k * pole1)}
Ebetween second 0 lag1 0 1
Rsecond second lag2 1k
Csecond lag2 0 {1 / (6.2831853 * 1k * pole2)}
Edrive drive_p 0 lag2 0 {-gain}
Vdrive_n drive_n 0 0
.control
source bench/duty_loop.ngs
.endc
.end
