Weyquad model, channel filter alone in quadrature at both signs of frequency

* The bench sets chf_code, fstart, fstop and points.

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref iref 10u
ven en 0 {vdd}
xbias iref en vb vct vlo vcm ibuf vbp vdd 0 bias

* QUADRATURE DRIVE
* Each side swings half of its pair's unit phasor about the IF amplifiers' common mode, through
* 50 ohm. The a sources drive positive frequency (IQ lags II by 90 degrees), the b sources
* negative; the control block swaps them.
vip ipe 0 dc {0.75 * vdd} ac 0.5 0
vin ine 0 dc {0.75 * vdd} ac 0.5 180
vqpa qpa 0 dc {0.75 * vdd} ac 0.5 -90
vqpb qpe qpa dc 0 ac 0 90
vqna qna 0 dc {0.75 * vdd} ac 0.5 90
vqnb qne qna dc 0 ac 0 -90
rip ipe iip 50
rin ine iin 50
rqp qpe iqp 50
rqn qne iqn 50

* CHF_TUNE
vtune0 tune0s 0 {vdd * (floor(chf_code) - 2 * floor(chf_code / 2))}
vtune1 tune1s 0 {vdd * (floor(chf_code / 2) - 2 * floor(chf_code / 4))}
vtune2 tune2s 0 {vdd * (floor(chf_code / 4) - 2 * floor(chf_code / 8))}
vtune3 tune3s 0 {vdd * (floor(chf_code / 8) - 2 * floor(chf_code / 16))}
rtune0 tune0s tune0 1k
rtune1 tune1s tune1 1k
rtune2 tune2s tune2 1k
rtune3 tune3s tune3 1k

xchf iip iin iqp iqn chip chin chqp chqn tune0 tune1 tune2 tune3 vcm vbp en vdd 0 chf

* CH LOADS
rloadi chip chin 10k
cloadi chip chin 2p
rloadq chqp chqn 10k
cloadq chqp chqn 2p

.control
set num_threads=1

* POSITIVE FREQUENCY
ac lin $&points $&fstart $&fstop
let chi = v(chip) - v(chin)
let chq = v(chqp) - v(chqn)
wrdata positive.txt chi chq

* NEGATIVE FREQUENCY
alter @vqpa[acmag] = 0
alter @vqna[acmag] = 0
alter @vqpb[acmag] = 0.5
alter @vqnb[acmag] = 0.5
ac lin $&points $&fstart $&fstop
let chi = v(chip) - v(chin)
let chq = v(chqp) - v(chqn)
wrdata negative.txt chi chq
.endc
.end
