Duty-loop script on a loop whose margin is short
* expect pm_deg 24.37 0.5
* expect ugf_mhz 54.71 0.3
* expect gain_low 10.34 0.05
* A gain of 40 with poles at 4 and 20 MHz behind an ideal drive. The figures are the same loop in
* closed form, interpolated between the script's tones as the script does.
.param t_tones=1n gain=40 pole1=4meg pole2=20meg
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
