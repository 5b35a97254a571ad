Porvex start-up from enable at codes 0 and 31
.include spice/porvex.spice
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include spice/porvex_div4.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_en=5n vtune=0.9
.include bench/frame.spice

* CODE LINES, PRESCALER OFF
* A re-enable starts on the held code, so both ends of the range are run from standby
Vcode4 cal_code4 0 0
Vcode3 cal_code3 0 0
Vcode2 cal_code2 0 0
Vcode1 cal_code1 0 0
Vcode0 cal_code0 0 0
Vdone cal_done 0 0
Vdiv_en cal_div_en 0 0

.csparam vsup={vdd}
.csparam t_en={t_en}
.csparam t_stop={t_en + 130n}
.control
* A 40 ps step moved t90 by under 0.01 ns against 20 ps (tt) at two thirds of the time
set t90_worst = 0
foreach code 0 31
  let level = vsup * $code / 31
  alter vcode4 dc = $&level
  alter vcode3 dc = $&level
  alter vcode2 dc = $&level
  alter vcode1 dc = $&level
  alter vcode0 dc = $&level
  save v(xporvex.outp) v(xporvex.outn)
  tran 40p $&t_stop
  let swing = v(xporvex.outp) - v(xporvex.outn)
  source bench/startup.ngs
  destroy all
  echo "code $code: t90 $t90 ns, swing $swing_pp V"
  if $t90 > $t90_worst
    set t90_worst = $t90
  end
  if $code eq 0
    set swing_code0 = $swing_pp
  end
end
let swing_mv = $swing_code0 * 500
echo "t90_ns = $t90_worst"
echo "swing_mv = $&swing_mv"
.endc
.end
