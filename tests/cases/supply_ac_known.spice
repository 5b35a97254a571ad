Supply-ripple script on 10 kOhm beside 1 pF from a 1.8 V supply with 1 V of ac
* expect tail_ua 180 0.01
* expect tail_1mhz_pct_per_v 55.665 0.01
* expect tail_10mhz_pct_per_v 65.61 0.01
* expect tail_30mhz_pct_per_v 118.53 0.02
* The admittance is 1e-4 + j 2 pi f 1e-12 S against a DC current of 180 uA.
Vdd vdd 0 1.8 ac 1
Rload vdd sense 10k
Cload vdd sense 1p
Vtail sense 0 0
.control
source bench/supply_ac.ngs
.endc
.end
