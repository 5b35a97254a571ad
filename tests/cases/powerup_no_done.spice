Search script on a search that never raises done must report 100%
* expect cal_error_pct 100 0.01
.param t_done=1 f_before=500 f_after=500 t_stop_clock=1 bump_one=0 bump_two=0
.include tests/cases/powerup_standin.inc
.control
tran 10p 460n
source bench/powerup.ngs
.endc
.end
