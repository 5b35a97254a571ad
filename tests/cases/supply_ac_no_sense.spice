Supply-ripple script on a circuit without the sense source must fail
* expect failure
Vdd vdd 0 1.8 ac 1
Rload vdd 0 10k
.control
source bench/supply_ac.ngs
.endc
.end
