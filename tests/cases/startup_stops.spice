Start-up script on a swing that stops after a few edges must report no start
* expect t90 130 0.001
Bswing outp outn v = (time > 20n) * 0.4 * ((time < 26.25n) * sin(2 * pi * 500e6 * (time - 20n)) + (time > 26.25n))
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
