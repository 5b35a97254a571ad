Jitter scripts on white and low-pass noise of known size
* expect jitter_ramp_ps 1.2816 0.005
* expect jitter_threshold_ps 1.9407 0.005
* expect jitter_buffer_ps 0.0904 0.0005
* expect jitter_ps 2.3275 0.005
* The sink is a 1 kOhm resistor across the meter, 4kT/R of white current noise. The threshold
* and comp are the same node, a 1 kOhm resistor and 1 pF. The period is 2 ns, the tail 100 uA,
* the ramp 0.1 V/ns and comp 1 V/ns. The figures are the same integrals over the same frequency
* points in closed form.
.param sink_ohm=1k
Vin in 0 dc 0 ac 1
Rin in 0 1k
Vmeter sink 0 0
Rsink sink 0 {sink_ohm}
Hsink sink_noise 0 Vmeter 1
Rnode node 0 1k
Cnode node 0 1p
.control
set period_value = 2e-9
set i_side = 100e-6
set slope_ramp = 1e8
set slope_comp = 1e9
set resistor_noise_ratio = 1
noise v(sink_noise) vin dec 100 1meg 10g
set weighting = 1
source bench/jitter_integral.ngs
set ramp_integral = $integral_value
noise v(node) vin dec 100 1meg 10g
set weighting = 2
source bench/jitter_integral.ngs
set threshold_integral = $integral_value
noise v(node) vin dec 100 1meg 10g
set weighting = 3
source bench/jitter_integral.ngs
set edge_integral = $integral_value
source bench/jitter_combine.ngs
.endc
.end
