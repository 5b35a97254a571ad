Tail script on a current 0.3% high in one period and 0.6% low in a later one must report 0.6%
* expect tail_error_pct 0.6 0.01
.param t_done=1 f_before=500 f_after=500 t_stop_clock=1 bump_one=0.003 bump_two=-0.006
.include tests/cases/powerup_standin.inc
.control
save i(vtail) i(vtail_copy)
tran 1n 600n
source bench/powerup_tail.ngs
.endc
.end
