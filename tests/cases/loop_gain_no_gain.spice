Loop-gain script on a loop whose gain stays below one must report no margin
* expect pm_low 0 0
* expect ugf_low 0 0
* The loop of the known two-pole case with a DC gain of one half.
Vinject vbp vbp_ota dc 0 ac 1
Iinject 0 vbp_ota dc 0 ac 0
Gota vbp_ota 0 sense 0 0.5u
Rout vbp_ota 0 1meg
Cout vbp_ota 0 1p
Rfilter vbp sense 1k
Cfilter sense 0 1p
.control
set pm_low = 1000
set ugf_low = 1e6
set low_point = none
set point = "gain below one"
source bench/loop_gain.ngs
echo "pm_low = $pm_low"
echo "ugf_low = $ugf_low"
.endc
.end
