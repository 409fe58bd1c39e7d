* Both IF amplifiers and the channel filter, each IF amplifier driven from a real mixer at its
* operating point (LO and RF static), as in the IF amplifier's own testbench. A deck that
* includes it sets chf_code.

* SUPPLIES AND REFERENCE
vddb vddb 0 {vdd}
vddm vddm 0 {vdd}
vddi vddi 0 {vdd}
vchf vddchf 0 {vdd}
vref ref 0 {vdd}
iref ref iref 10u

* CONTROL
* EN is a PWL source so that a transient can raise it. Its value at time 0 also sets every
* operating point, so it starts high here.
ven ensource 0 pwl(0 {vdd} 1 {vdd})
ren ensource en 100
vsettle settle 0 0
xbias iref en vb vct vlo vcm ibuf vbp vddb 0 bias

* MIXERS, LO AND RF STATIC
xmixi rfp rfn lo0 lo90 lo180 lo270 mip min vcm vbp en vddm 0 mixer
xmixq rfp rfn lo0 lo90 lo180 lo270 mqp mqn vcm vbp en vddm 0 mixer
cmip mip 0 10f  $ wire estimate of the receiver core, mixer to IF amplifier
cmin min 0 10f
cmqp mqp 0 10f
cmqn mqn 0 10f
brf rfs 0 v=v(vct)
rrfp rfs rfp 25
rrfn rfs rfn 25
blo los 0 v=v(vlo)
rlo0 los lo0 200
rlo90 los lo90 200
rlo180 los lo180 200
rlo270 los lo270 200

* IF AMPLIFIERS
xifi mip min ifip ifin settle vcm vbp en vddi 0 ifamp
xifq mqp mqn ifqp ifqn settle vcm vbp en vddi 0 ifamp
cifip ifip 0 20f  $ wire estimate of the receiver core, IF amplifier to the macro edge
cifin ifin 0 20f
cifqp ifqp 0 20f
cifqn ifqn 0 20f
rloadi ifip ifin 10k
cloadi ifip ifin 2p
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 2p

* CHANNEL FILTER
xchf ifip ifin ifqp ifqn chip chin chqp chqn chf_tune0 chf_tune1 chf_tune2 chf_tune3 vcm vbp en vddchf 0 chf
cchip chip 0 20f  $ wire estimate of the receiver core, filter to the macro edge
cchin chin 0 20f
cchqp chqp 0 20f
cchqn chqn 0 20f
.include ../channel.spice

* QUADRATURE DRIVE
* A differential current into each mixer's outputs stands in for its converted RF current.
* With Q at -90 degrees I + jQ is a tone at positive frequency, and at +90 degrees at negative.
isigi min mip dc 0 ac 1
isigq mqn mqp dc 0 ac 1 -90
