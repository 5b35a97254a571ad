Search script on a clock at 520 MHz after done must report 4%, the code and the done time
* expect cal_error_pct 4 0.05
* expect f_cal_mhz 520 0.5
* expect cal_code 19 0
* expect done_us 0.31 0.001
.param t_done=330n f_before=700 f_after=520 t_stop_clock=1 bump_one=0 bump_two=0
.include tests/cases/powerup_standin.inc
.control
tran 10p 460n
source bench/powerup.ngs
.endc
.end
