* Stand-in for the whole circuit under the restart script: en through 50 Ohm, and a 500 MHz
* swing of 0.4 V times an envelope that the including case drives from on, which is high while
* en is above half of vsup. The case sets the envelope current Benv into the 1 pF Cenv. The
* swing sits 0.1 V above zero, because meas when found no crossing of a level of exactly 0 V.
.param vdd=1.8
.param t_en=5n
Ven en_source 0 pwl(0 0 1n 0)
Ren en_source en 50
Rload en 0 1meg
Xporvex en porvex_standin
.subckt porvex_standin en
Bon on 0 v = v(en) > 0.9 ? 1 : 0
Cenv env 0 1p
Benv 0 env i = envelope_current(v(on), v(env), time)
Bswing outp outn v = 0.1 + 0.4 * v(env) * cos(2 * pi * 500e6 * time)
Rp outp 0 1k
Rn outn 0 1k
.ends porvex_standin
.csparam vsup=1.8
.csparam t_en=5n
.csparam t_run=100n
