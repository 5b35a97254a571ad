Tail script on a run that ends within ten periods of the first window must report 100%
* expect tail_error_pct 100 0.01
.param t_done=1 f_before=500 f_after=500 t_stop_clock=1 bump_one=0 bump_two=0
.include tests/cases/powerup_standin.inc
.control
save i(vtail) i(vtail_copy)
tran 1n 460n
source bench/powerup_tail.ngs
.endc
.end
