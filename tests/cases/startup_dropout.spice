Start-up script on a 500 MHz swing that drops to half for one half cycle, 30 ns after en
* expect t90 31.3564 0.02
* The half cycle from 30 to 31 ns after en is bad, so t90 is the next half cycle's 90% point,
* where sin(pi x) = 0.9, x = 0.3564 ns into it.
Bswing outp outn v = (time > 20n) * 0.4 * sin(2 * pi * 500e6 * (time - 20n))
+ * (1 - 0.5 * (time > 50n) * (time < 51n))
Rp outp 0 1k
Rn outn 0 1k
.csparam vsup=1.8
.csparam t_en=20n
.csparam t_stop=150n
.control
tran 5p 150n
let swing = v(outp) - v(outn)
source bench/startup.ngs
echo "t90 = $t90"
.endc
.end
