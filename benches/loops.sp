Weyquad loop-gain testbench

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

.control
set missing = 0

* An analysis at top level makes batch mode run the control block.
op
set if_worst = 180
set cmfb_worst = 180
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

if $missing = 0
  echo "if_pm_deg = $if_worst"
  echo "cmfb_pm_deg = $cmfb_worst"
end
.endc
.end
