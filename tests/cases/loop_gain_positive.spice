Loop-gain script on a loop with positive feedback must report no margin
* expect pm_low 0 0
* expect ugf_low 0 0
* The loop of the known two-pole case with the transconductor's sign turned round.
Vinject vbp vbp_ota dc 0 ac 1
Iinject 0 vbp_ota dc 0 ac 0
Gota 0 vbp_ota sense 0 1m
Rout vbp_ota 0 1meg
Cout vbp_ota 0 1p
Rfilter vbp sense 1k
Cfilter sense 0 1p
.control
set pm_low = 1000
set ugf_low = 1e6
set low_point = none
set point = "positive feedback"
source bench/loop_gain.ngs
echo "pm_low = $pm_low"
echo "ugf_low = $ugf_low"
.endc
.end
