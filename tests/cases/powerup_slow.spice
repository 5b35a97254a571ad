Search script on a clock at 480 MHz after done must report 4% as well
* expect cal_error_pct 4 0.05
* expect f_cal_mhz 480 0.5
.param t_done=330n f_before=300 f_after=480 t_stop_clock=1 bump_one=0 bump_two=0
.include tests/cases/powerup_standin.inc
.control
tran 10p 460n
source bench/powerup.ngs
.endc
.end
