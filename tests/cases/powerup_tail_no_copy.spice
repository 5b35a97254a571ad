Tail script without the settled copy's current must fail
* expect failure
.param t_done=1 f_before=500 f_after=500 t_stop_clock=1 bump_one=0 bump_two=0
.include tests/cases/powerup_standin.inc
.control
save i(vtail)
tran 1n 600n
source bench/powerup_tail.ngs
.endc
.end
