Search script on a clock that stops as done rises must report 100%
* expect cal_error_pct 100 0.01
.param t_done=330n f_before=500 f_after=500 t_stop_clock=331n bump_one=0 bump_two=0
.include tests/cases/powerup_standin.inc
.control
tran 10p 460n
source bench/powerup.ngs
.endc
.end
