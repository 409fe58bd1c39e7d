Weyquad model, mixer conversion against gate amplitude

* The bench sets frf, flo, rf_amp (differential EMF at the gm gates), lo_r and lo_c (the
* buffer's output impedance as a series pair), the three LO EMFs and the record window.
* The IF amplifier is loaded as at the IF pins without the channel filter, whose load moves
* the mixer's output by far less than its transistors would cost this transient.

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

.control
set num_threads=1

* CONVERSION AT EACH LO LEVEL
save v(lo0) v(lo90) v(lo180) v(lo270) v(rfp) v(rfn) v(mixp) v(mixn)
foreach level 1 2 3
  let emf = lo_emf{$level}
  alter @vlo0[sin] = [ 0 $&emf $&flo 0 0 0 ]
  alter @vlo90[sin] = [ 0 $&emf $&flo 0 0 90 ]
  alter @vlo180[sin] = [ 0 $&emf $&flo 0 0 180 ]
  alter @vlo270[sin] = [ 0 $&emf $&flo 0 0 270 ]
  tran 5p $&t_stop $&t_save 10p
  wrdata mixer{$level}.txt v(lo0)-v(lo180) v(lo90)-v(lo270) v(rfp)-v(rfn) v(mixp)-v(mixn)
end
.endc
.end
