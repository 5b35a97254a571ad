Enable-fall measure on a VBP that dips to -0.2 V after en falls must report -200 mV
* expect vbp_after_fall_mv -200 0.5
Vvbp vbp 0 pwl(0 0.5 130n 0.5 131n -0.2 135n -0.2 140n 0)
.csparam t_fall=130n
.csparam t_stop=150n
.control
save v(vbp)
tran 10p 150n
source bench/enable_fall.ngs
.endc
.end
