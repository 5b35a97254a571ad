Frequency script on a bench without the clock node must fail
* expect failure
Vdd vdd 0 1.8
Rsupply vdd 0 1.8k
Vcode4 cal_code4 0 pwl(0 0)
Vcode3 cal_code3 0 pwl(0 0)
Vcode2 cal_code2 0 pwl(0 0)
Vcode1 cal_code1 0 pwl(0 0)
Vcode0 cal_code0 0 pwl(0 0)
Vfine vtune 0 pwl(0 0.9)
Rtune vtune 0 1k
.csparam vsup=1.8
.csparam t_en=50n
.control
save i(vdd)
set codes = ( 20 )
set tunes = ( 0.9 )
source bench/frequency.ngs
echo "freq_mhz = $freq"
.endc
.end
