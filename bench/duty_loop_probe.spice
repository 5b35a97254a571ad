* VOLTAGE INJECTION AT THE FILTER INPUTS
* bprobe_p sits between the loop's drive node drive_p and its load node load_p, bprobe_n between
* drive_n and load_n, each with the opposite half of the tones. The deck sets t_tones, and the
* window opens a settle later. Every tone is a whole number of periods in the window, on every
* second bin so that the Hann window keeps them apart, and the phases hold the peak of the sum
* to 3.6 tone amplitudes.
.param f_base=6.25e6 t_settle=12n v_tone=40m
.param t_window={1 / f_base}
.param t_stop={t_tones + t_settle + t_window}
.func tones(t) {sin(2*pi*f_base*2*t) + sin(2*pi*f_base*4*t + 0.17) + sin(2*pi*f_base*6*t + 4.4)
+ + sin(2*pi*f_base*8*t + 4.98) + sin(2*pi*f_base*10*t + 1.65) + sin(2*pi*f_base*12*t + 4.82)
+ + sin(2*pi*f_base*16*t + 5.45) + sin(2*pi*f_base*20*t + 0.58)}

Bprobe_p load_p drive_p V = v_tone / 2 * u(time - t_tones) * tones(time - t_tones)
Bprobe_n load_n drive_n V = -v_tone / 2 * u(time - t_tones) * tones(time - t_tones)

.csparam f_base={f_base}
.csparam t_settle={t_settle}
.csparam t_tones={t_tones}
.csparam t_stop={t_stop}
.csparam v_tone={v_tone}
