Weyquad IF amplifier response testbench

.param chf_code = 6     $ nominal

* SUPPLIES AND ENABLES
vddb vddb 0 {vdd}
vddm vddm 0 {vdd}
vddi vddi 0 {vdd}
vchf vddchf 0 {vdd}
ven en 0 {vdd}
vset settle 0 0
iref 0 iref 10u

* DEVICES UNDER TEST
* The IF amplifier is driven from the real mixer at its operating point, with LO and RF static.
xbias iref en vb vct vlo vcm ibuf vbp vddb 0 bias
xmix rfp rfn lo0 lo90 lo180 lo270 mixp mixn vcm vbp en vddm 0 mixer
xif mixp mixn ifp ifn settle vcm vbp en vddi 0 ifamp
rload ifp ifn 10k
cload ifp ifn 2p

* CHANNEL FILTER AS THE IF PINS' LOAD
* The Q amplifier idles at its own operating point, because the filter's input resistors
* load each IF pair through their own virtual grounds.
xmixq rfp rfn lo0 lo90 lo180 lo270 mqp mqn vcm vbp en vddm 0 mixer
xifq mqp mqn ifqp ifqn settle vcm vbp en vddi 0 ifamp
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 2p
xchf ifp ifn ifqp ifqn chip chin chqp chqn chf_tune0 chf_tune1 chf_tune2 chf_tune3 vcm vbp en vddchf 0 chf
.include channel.spice

* STATIC RF AND LO
brf rfs 0 v=v(vct)
rrfp rfs rfp 25
rrfn rfs rfn 25
blo los 0 v=v(vlo)
rlo0 los lo0 200
rlo90 los lo90 200
rlo180 los lo180 200
rlo270 los lo270 200

* SIGNAL
* Differential current into the mixer outputs, standing in for the converted RF current
isig mixn mixp dc 0 ac 1

.control
save v(mixp) v(mixn) v(ifp) v(ifn)
ac dec 100 100k 100meg
let trans_db = db(v(ifp)-v(ifn))
let amp_db = db(v(ifp)-v(ifn))-db(v(mixp)-v(mixn))

* A failed meas keeps its old value, so each starts from a marker that is checked before use.
let ref_db = 1e99
let top_db = 1e99
let bottom_db = 1e99
let if_gain_8m_db = 1e99
meas ac ref_db find trans_db at=2meg
meas ac top_db max trans_db from=0.999meg to=10.01meg
meas ac bottom_db min trans_db from=0.999meg to=10.01meg
meas ac if_gain_8m_db find amp_db at=8meg

if ref_db < 1e98 & top_db < 1e98 & bottom_db < 1e98
  let if_flat_db = top_db-ref_db
  if ref_db-bottom_db > if_flat_db
    let if_flat_db = ref_db-bottom_db
  end
  echo "if_flat_db = $&if_flat_db"
else
  echo "if_flat_db: measurement failed"
end
if if_gain_8m_db < 1e98
  echo "if_gain_8m_db = $&if_gain_8m_db"
else
  echo "if_gain_8m_db: measurement failed"
end
.endc
.end
