Duty-loop script on a known two-pole loop
* expect pm_deg 55.44 0.5
* expect ugf_mhz 36.50 0.3
* expect gain_low 3.545 0.02
* A gain of 10 with poles at 5 and 40 MHz behind an ideal drive. The figures are the same loop in
* closed form, interpolated between the script's tones as the script does.
.param t_tones=1n gain=10 pole1=5meg pole2=40meg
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
