Weyquad loop-gain testbench

.param chf_code = 6

* SUPPLIES AND ENABLES
vddb vddb 0 {vdd}
vddm vddm 0 {vdd}
vddi vddi 0 {vdd}
ven en 0 {vdd}
bset settle 0 v=v(setctl)*v(vddi)
vsetctl setctl 0 0
iref 0 iref 10u

* DEVICES UNDER TEST
xbias iref en vb vct vlo vcm ibuf vbp vddb 0 bias
xmix rfp rfn lo0 lo90 lo180 lo270 mixp mixn vcm vbp en vddm 0 mixer
xif mixp mixn ifp ifn settle vcm vbp en vddi 0 ifamp
rload ifp ifn 10k
cload ifp ifn 2p

* CHANNEL FILTER
* Driven by the I amplifier above and a second mixer and amplifier for Q, all at rest.
vddq vddq 0 {vdd}
vddf vddf 0 {vdd}
xmixq rfp rfn lo0 lo90 lo180 lo270 mixqp mixqn vcm vbp en vddm 0 mixer
xifq mixqp mixqn ifqp ifqn settle vcm vbp en vddq 0 ifamp
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 2p
xchf ifp ifn ifqp ifqn chip chin chqp chqn tune0 tune1 tune2 tune3 vcm vbp en vddf 0 chf
rloadci chip chin 10k
cloadci chip chin 2p
rloadcq chqp chqn 10k
cloadcq chqp chqn 2p
vt0 t0source 0 {vdd * (chf_code - 2 * floor(chf_code / 2))}
vt1 t1source 0 {vdd * (floor(chf_code / 2) - 2 * floor(chf_code / 4))}
vt2 t2source 0 {vdd * (floor(chf_code / 4) - 2 * floor(chf_code / 8))}
vt3 t3source 0 {vdd * floor(chf_code / 8)}
rt0 t0source tune0 1k
rt1 t1source tune1 1k
rt2 t2source tune2 1k
rt3 t3source tune3 1k

* STATIC RF AND LO
* The gates sit at their bias through bench resistors, as the transformer and the LO buffers hold them.
brf rfs 0 v=v(vct)
rrfp rfs rfp 25
rrfn rfs rfn 25
blo los 0 v=v(vlo)
rlo0 los lo0 200
rlo90 los lo90 200
rlo180 los lo180 200
rlo270 los lo270 200

* TIAN INJECTION
* Current sources into the driving side of each zero-volt loop probe in the cells
iifp 0 xif.xp dc 0 ac 0
iifn 0 xif.xn dc 0 ac 0
iifc 0 xif.cm dc 0 ac 0
imxc 0 xmix.cm dc 0 ac 0
ig1ip 0 xchf.g1ip dc 0 ac 0
ig1in 0 xchf.g1in dc 0 ac 0
ig1qp 0 xchf.g1qp dc 0 ac 0
ig1qn 0 xchf.g1qn dc 0 ac 0
ig2ip 0 xchf.g2ip dc 0 ac 0
ig2in 0 xchf.g2in dc 0 ac 0
ig2qp 0 xchf.g2qp dc 0 ac 0
ig2qn 0 xchf.g2qn dc 0 ac 0
ig3ip 0 xchf.g3ip dc 0 ac 0
ig3in 0 xchf.g3in dc 0 ac 0
ig3qp 0 xchf.g3qp dc 0 ac 0
ig3qn 0 xchf.g3qn dc 0 ac 0
iota1i 0 xchf.xota1i.s dc 0 ac 0
iota1q 0 xchf.xota1q.s dc 0 ac 0
iota2i 0 xchf.xota2i.s dc 0 ac 0
iota2q 0 xchf.xota2q.s dc 0 ac 0
iota3i 0 xchf.xota3i.s dc 0 ac 0
iota3q 0 xchf.xota3q.s dc 0 ac 0

.control
set missing = 0

* An analysis at top level makes batch mode run the control block.
op
set if_worst = 180
set cmfb_worst = 180
set chf_worst = 180
set chf_cmfb_worst = 180
set otas = ( ota1i ota1q ota2i ota2q ota3i ota3q )
set grounds = ( g1i g1q g2i g2q g3i g3q )
foreach level 0 1
  if $level = 1
    alter vsetctl dc = 1
    set state = closed
  else
    alter vsetctl dc = 0
    set state = open
  end

  * IF AMPLIFIER, DIFFERENTIAL
  alter @v.xif.vprobep[acmag] = 1
  alter @v.xif.vproben[acmag] = 1
  alter @v.xif.vproben[acphase] = 180
  ac dec 40 1k 10g
  set voltplot = $curplot
  alter @v.xif.vprobep[acmag] = 0
  alter @v.xif.vproben[acmag] = 0
  alter @v.xif.vproben[acphase] = 0
  alter iifp acmag = 1
  alter iifn acmag = 1
  alter iifn acphase = 180
  ac dec 40 1k 10g
  alter iifp acmag = 0
  alter iifn acmag = 0
  alter iifn acphase = 0
  let vxa = ({$voltplot}.v(xif.xp)-{$voltplot}.v(xif.xn))/2
  let iia = ({$voltplot}.i(v.xif.vprobep)-{$voltplot}.i(v.xif.vproben))/2
  let vxb = (v(xif.xp)-v(xif.xn))/2
  let iib = (i(v.xif.vprobep)-i(v.xif.vproben))/2
  let t = -1/(1-1/(2*(iia*vxb-vxa*iib)+vxa+iib))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let phase = 1e99
  meas ac phase find tph when tdb=0 fall=last
  if phase > 1e98
    echo "if_pm_{$state}_deg: no crossover found"
    set missing = 1
  else
    let pm = 180+phase
    echo "if_pm_{$state}_deg = $&pm"
    if pm < $if_worst
      set if_worst = "$&pm"
    end
  end

  * IF AMPLIFIER, COMMON MODE
  alter @v.xif.vprobec[acmag] = 1
  ac dec 40 1k 10g
  set voltplot = $curplot
  alter @v.xif.vprobec[acmag] = 0
  alter iifc acmag = 1
  ac dec 40 1k 10g
  alter iifc acmag = 0
  let vxa = {$voltplot}.v(xif.cm)
  let iia = {$voltplot}.i(v.xif.vprobec)
  let vxb = v(xif.cm)
  let iib = i(v.xif.vprobec)
  let t = -1/(1-1/(2*(iia*vxb-vxa*iib)+vxa+iib))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let phase = 1e99
  meas ac phase find tph when tdb=0 fall=last
  if phase > 1e98
    echo "if_cmfb_pm_{$state}_deg: no crossover found"
    set missing = 1
  else
    let pm = 180+phase
    echo "if_cmfb_pm_{$state}_deg = $&pm"
    if pm < $cmfb_worst
      set cmfb_worst = "$&pm"
    end
  end

  * MIXER, COMMON MODE
  alter @v.xmix.vprobe[acmag] = 1
  ac dec 40 1k 10g
  set voltplot = $curplot
  alter @v.xmix.vprobe[acmag] = 0
  alter imxc acmag = 1
  ac dec 40 1k 10g
  alter imxc acmag = 0
  let vxa = {$voltplot}.v(xmix.cm)
  let iia = {$voltplot}.i(v.xmix.vprobe)
  let vxb = v(xmix.cm)
  let iib = i(v.xmix.vprobe)
  let t = -1/(1-1/(2*(iia*vxb-vxa*iib)+vxa+iib))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let phase = 1e99
  meas ac phase find tph when tdb=0 fall=last
  if phase > 1e98
    echo "mixer_cmfb_pm_{$state}_deg: no crossover found"
    set missing = 1
  else
    let pm = 180+phase
    echo "mixer_cmfb_pm_{$state}_deg = $&pm"
    if pm < $cmfb_worst
      set cmfb_worst = "$&pm"
    end
  end

end

* CHANNEL FILTER OTAS
* With SETTLE open only, the filter's state while receiving; SETTLE changes only the source
* impedance at the filter's input resistors.
alter vsetctl dc = 0
set index = 1
repeat 6
  set ota = $otas[$index]
  set ground = $grounds[$index]
  let next = $index + 1
  set index = "$&next"

  * Differential
  alter @v.xchf.x{$ota}.vprobep[acmag] = 1
  alter @v.xchf.x{$ota}.vproben[acmag] = 1
  alter @v.xchf.x{$ota}.vproben[acphase] = 180
  ac dec 20 10k 2g
  set voltplot = $curplot
  alter @v.xchf.x{$ota}.vprobep[acmag] = 0
  alter @v.xchf.x{$ota}.vproben[acmag] = 0
  alter @v.xchf.x{$ota}.vproben[acphase] = 0
  alter i{$ground}p acmag = 1
  alter i{$ground}n acmag = 1
  alter i{$ground}n acphase = 180
  ac dec 20 10k 2g
  alter i{$ground}p acmag = 0
  alter i{$ground}n acmag = 0
  alter i{$ground}n acphase = 0
  let vxa = ({$voltplot}.v(xchf.{$ground}p)-{$voltplot}.v(xchf.{$ground}n))/2
  let iia = ({$voltplot}.i(v.xchf.x{$ota}.vprobep)-{$voltplot}.i(v.xchf.x{$ota}.vproben))/2
  let vxb = (v(xchf.{$ground}p)-v(xchf.{$ground}n))/2
  let iib = (i(v.xchf.x{$ota}.vprobep)-i(v.xchf.x{$ota}.vproben))/2
  let t = -1/(1-1/(2*(iia*vxb-vxa*iib)+vxa+iib))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let phase = 1e99
  meas ac phase find tph when tdb=0 fall=last
  if phase > 1e98
    echo "chf_{$ota}_pm_deg: no crossover found"
    set missing = 1
  else
    let pm = 180+phase
    echo "chf_{$ota}_pm_deg = $&pm"
    if pm < $chf_worst
      set chf_worst = "$&pm"
    end
  end

  * Common mode
  alter @v.xchf.x{$ota}.vprobec[acmag] = 1
  ac dec 20 10k 2g
  set voltplot = $curplot
  alter @v.xchf.x{$ota}.vprobec[acmag] = 0
  alter i{$ota} acmag = 1
  ac dec 20 10k 2g
  alter i{$ota} acmag = 0
  let vxa = {$voltplot}.v(xchf.x{$ota}.s)
  let iia = {$voltplot}.i(v.xchf.x{$ota}.vprobec)
  let vxb = v(xchf.x{$ota}.s)
  let iib = i(v.xchf.x{$ota}.vprobec)
  let t = -1/(1-1/(2*(iia*vxb-vxa*iib)+vxa+iib))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let phase = 1e99
  meas ac phase find tph when tdb=0 fall=last
  if phase > 1e98
    echo "chf_{$ota}_cmfb_pm_deg: no crossover found"
    set missing = 1
  else
    let pm = 180+phase
    echo "chf_{$ota}_cmfb_pm_deg = $&pm"
    if pm < $chf_cmfb_worst
      set chf_cmfb_worst = "$&pm"
    end
  end
end

if $missing = 0
  echo "if_pm_deg = $if_worst"
  echo "cmfb_pm_deg = $cmfb_worst"
  echo "chf_pm_deg = $chf_worst"
  echo "chf_cmfb_pm_deg = $chf_cmfb_worst"
end
.endc
.end
