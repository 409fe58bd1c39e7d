Weyquad model, IF amplifier response and mixer noise, with the channel filter as load

* The bench sets frf, flo, fif, fch (the channel IF), rf_amp (differential EMF at the gm
* gates), lo_r and lo_c (the buffer's output impedance as a series pair), the three LO EMFs,
* lo_hold, the record window and chf_code.

vddb vddb 0 {vdd}
vddm vddm 0 {vdd}
vddi vddi 0 {vdd}
ven en 0 {vdd}
vsettle settle 0 dc 0
vref ref 0 {vdd}
iref ref iref 10u
xbias iref en vb vct vlo vcm ibuf vbp vddb 0 bias

* MIXER LOADED BY THE IF AMPLIFIER
xmix rfp rfn lo0 lo90 lo180 lo270 mixp mixn vcm vbp en vddm 0 mixer
cwmixp mixp 0 10f  $ wire estimate of the receiver core, mixer to IF amplifier
cwmixn mixn 0 10f
xif mixp mixn ifp ifn settle vcm vbp en vddi 0 ifamp
rload ifp ifn 10k
cload ifp ifn 2p

* CHANNEL FILTER AS THE IF AMPLIFIER'S LOAD
* Its Q inputs come from a second IF amplifier, whose quiet mixer stands as 2 kohm a side.
vddc vddc 0 {vdd}
xifq qmp qmn ifqp ifqn settle vcm vbp en vddi 0 ifamp
rqmp qmp vcm 2k
rqmn qmn vcm 2k
xchf ifp ifn ifqp ifqn chip chin chqp chqn tune0 tune1 tune2 tune3 vcm vbp en vddc 0 chf
rloadchi chip chin 10k
cloadchi chip chin 2p
rloadchq chqp chqn 10k
cloadchq chqp chqn 2p
vtune0 tune0s 0 {vdd * (floor(chf_code) - 2 * floor(chf_code / 2))}
vtune1 tune1s 0 {vdd * (floor(chf_code / 2) - 2 * floor(chf_code / 4))}
vtune2 tune2s 0 {vdd * (floor(chf_code / 4) - 2 * floor(chf_code / 8))}
vtune3 tune3s 0 {vdd * (floor(chf_code / 8) - 2 * floor(chf_code / 16))}
rtune0 tune0s tune0 1k
rtune1 tune1s tune1 1k
rtune2 tune2s tune2 1k
rtune3 tune3s tune3 1k

* RF ABOUT VCT
* The source resistors stand for the secondary, whose noise the LNA figure already holds.
vrfp rfpe vct dc 0 sin(0 {rf_amp / 2} {frf})
vrfn rfne vct dc 0 sin(0 {rf_amp / 2} {frf} 0 0 180)
rrfp rfpe rfp 25 noisy=0
rrfn rfne rfn 25 noisy=0

* LO THROUGH THE BUFFER'S OUTPUT IMPEDANCE
* Gate DC comes from VLO through 20 kohm, as in the buffer. vhold moves a gate's DC for the noise run.
vlo0 e0 0 dc 0 sin(0 {lo_emf1} {flo} 0 0 0)
vlo90 e90 0 dc 0 sin(0 {lo_emf1} {flo} 0 0 90)
vlo180 e180 0 dc 0 sin(0 {lo_emf1} {flo} 0 0 180)
vlo270 e270 0 dc 0 sin(0 {lo_emf1} {flo} 0 0 270)
rs0 e0 m0 {lo_r}
rs90 e90 m90 {lo_r}
rs180 e180 m180 {lo_r}
rs270 e270 m270 {lo_r}
cs0 m0 lo0 {lo_c}
cs90 m90 lo90 {lo_c}
cs180 m180 lo180 {lo_c}
cs270 m270 lo270 {lo_c}
vhold0 h0 vlo dc 0
vhold90 h90 vlo dc 0
vhold180 h180 vlo dc 0
vhold270 h270 vlo dc 0
rdc0 h0 lo0 20k
rdc90 h90 lo90 20k
rdc180 h180 lo180 20k
rdc270 h270 lo270 20k

* IF TEST CURRENT
isig mixn mixp dc 0 ac 1

.control
set num_threads=1

* IF AMPLIFIER, SETTLE OPEN
* Node gain from the mixer output to the IF output, and transimpedance from the mixer's own current.
ac dec 25 100k 100meg
let node = (v(ifp) - v(ifn)) / (v(mixp) - v(mixn))
let trans = v(ifp) - v(ifn)
wrdata ifac.txt node trans
ac lin 1 $&fif $&fif
let cap_open = v(mixp) - v(mixn) - v(xif.ap) + v(xif.an)

* IF AMPLIFIER, SETTLE CLOSED
alter vsettle dc = $&supply
ac lin 1 $&fif $&fif
let cap_closed = v(mixp) - v(mixn) - v(xif.ap) + v(xif.an)
alter vsettle dc = 0
let open_re = real(ac2.cap_open)
let open_im = imag(ac2.cap_open)
let closed_re = real(cap_closed)
let closed_im = imag(cap_closed)
echo "cap_open_re = $&open_re"
echo "cap_open_im = $&open_im"
echo "cap_closed_re = $&closed_re"
echo "cap_closed_im = $&closed_im"

* NOISE, SWITCHES HELD
* ngspice has no periodic noise analysis. The LO is frozen at its 0-degree instant, the 0-degree
* gate up and the 180-degree gate down by the gate amplitude, so this is an estimate. Every
* device's part is written, because the bench removes the gm pair's flicker noise, which the
* running switches chop to 2LO.
alter vhold0 dc = $&lo_hold
alter vhold180 dc = $&lo_hold_neg
noise v(ifp,ifn) isig lin 1 $&fif $&fif 1
print all > noise.txt
noise v(ifp,ifn) isig lin 1 $&fch $&fch 1
print all > noise_ch.txt

* The filter's own noise at the CH outputs, driven from both IF amplifiers' outputs.
noise v(chip,chin) isig lin 1 $&fch $&fch 1
print all > noise_chf.txt
alter vhold0 dc = 0
alter vhold180 dc = 0

.endc
.end
