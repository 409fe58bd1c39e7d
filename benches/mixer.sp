Weyquad mixer conversion testbench

.param frf=2.44e9 flo=1.216e9 arf=10m alo=0.45

* SUPPLIES AND ENABLES
vddb vddb 0 {vdd}
vddm vddm 0 {vdd}
vddi vddi 0 {vdd}
ven en 0 {vdd}
vset settlepwl 0 pwl(0 {vdd} 150n {vdd} 151n 0)
bset settle 0 v=max(v(settlepwl),v(setctl)*v(vddi))
vsetctl setctl 0 0
iref 0 iref 10u

* DEVICES UNDER TEST
xbias iref en vb vct vlo vcm ibuf vbp vddb 0 bias
xmix rfp rfn lo0 lo90 lo180 lo270 mixp mixn vcm vbp en vddm 0 mixer
xif mixp mixn ifp ifn settle vcm vbp en vddi 0 ifamp
rload ifp ifn 10k
cload ifp ifn 2p

* RF ABOUT VCT
brfp rfsp 0 v=v(vct)+v(rfamp)/2*sin(2*pi*frf*time)
brfn rfsn 0 v=v(vct)-v(rfamp)/2*sin(2*pi*frf*time)
vrfamp rfamp 0 {arf}
rrfp rfsp rfp 25
rrfn rfsn rfn 25

* LO ABOUT VLO
blo0 los0 0 v=v(vlo)+v(loamp)*sin(2*pi*flo*time)
blo90 los90 0 v=v(vlo)+v(loamp)*sin(2*pi*flo*time+pi/2)
blo180 los180 0 v=v(vlo)+v(loamp)*sin(2*pi*flo*time+pi)
blo270 los270 0 v=v(vlo)+v(loamp)*sin(2*pi*flo*time+3*pi/2)
vloamp loamp 0 {alo}
rlo0 los0 lo0 200
rlo90 los90 lo90 200
rlo180 los180 lo180 200
rlo270 los270 lo270 200

* OFFSET STEP
* Differential current into the mixer outputs for the settling run, held at zero until then
boffset mixn mixp i=5u*v(offset)
voffset offset 0 dc 0 pulse(0 0 1 1n 1n 1 2)

.control
set missing = 0

* LO STATIC OPERATING POINT
alter vloamp dc=0
alter vrfamp dc=0
op
let gm_vds = v(xmix.s1)
if v(xmix.s2) < gm_vds
  let gm_vds = v(xmix.s2)
end
echo "gm_vds_min_v = $&gm_vds"

* CONVERSION
alter vloamp dc=0.45
alter vrfamp dc=10m
save v(mixp) v(mixn) v(ifp) v(ifn) v(xmix.s1) v(xmix.s2) v(vddm) vddm#branch vddi#branch
save @m.xmix.xldp.msky130_fd_pr__pfet_01v8[vdsat] @m.xmix.xldn.msky130_fd_pr__pfet_01v8[vdsat]
tran 5p 500n 0 5p
let fif = 8e6
let window = 250n
let mix_diff = v(mixp)-v(mixn)
let if_diff = v(ifp)-v(ifn)
let mix_sin = mix_diff*sin(2*pi*fif*time)
let mix_cos = mix_diff*cos(2*pi*fif*time)
let if_sin = if_diff*sin(2*pi*fif*time)
let if_cos = if_diff*cos(2*pi*fif*time)
let mix_cm = (v(mixp)+v(mixn))/2
let node_mean = (v(xmix.s1)+v(xmix.s2))/2
let node_high = node_mean+abs(v(xmix.s1)-v(xmix.s2))/2
let node_low = node_mean-abs(v(xmix.s1)-v(xmix.s2))/2
let load_vds = v(vddm)-mix_cm-abs(mix_diff)/2
let switch_vds = mix_cm-abs(mix_diff)/2-node_high
let mixer_i = -vddm#branch
let margin_p = v(vddm)-v(mixp)-abs(@m.xmix.xldp.msky130_fd_pr__pfet_01v8[vdsat])
let margin_n = v(vddm)-v(mixn)-abs(@m.xmix.xldn.msky130_fd_pr__pfet_01v8[vdsat])
let ifamp_i = -vddi#branch

* A failed meas keeps its old value, so each starts from a marker that is checked before use.
foreach name mix_s mix_c if_s if_c mixer_out_dc_v min_vds_load_v min_vds_switch_v switch_node_min_v mixer_a ifamp_a load_margin_p_v load_margin_n_v
  let $name = 1e99
end
meas tran mix_s integ mix_sin from=250n to=500n
meas tran mix_c integ mix_cos from=250n to=500n
meas tran if_s integ if_sin from=250n to=500n
meas tran if_c integ if_cos from=250n to=500n
meas tran mixer_out_dc_v avg mix_cm from=250n to=500n
meas tran min_vds_load_v min load_vds from=250n to=500n
meas tran min_vds_switch_v min switch_vds from=250n to=500n
meas tran switch_node_min_v min node_low from=250n to=500n
meas tran mixer_a avg mixer_i from=250n to=500n
meas tran ifamp_a avg ifamp_i from=250n to=500n
meas tran load_margin_p_v avg margin_p from=250n to=500n
meas tran load_margin_n_v avg margin_n from=250n to=500n

if mix_s < 1e98 & mix_c < 1e98 & if_s < 1e98 & if_c < 1e98
  let mix_amp = 2/window*sqrt(mix_s^2+mix_c^2)
  let if_amp = 2/window*sqrt(if_s^2+if_c^2)
  let mixer_gain_db = db(mix_amp/10m)
  let ifamp_gain_db = db(if_amp/mix_amp)
  echo "mixer_gain_db = $&mixer_gain_db"
  echo "ifamp_gain_db = $&ifamp_gain_db"
else
  echo "conversion: a measurement failed"
end
if mixer_out_dc_v < 1e98
  echo "mixer_out_dc_v = $&mixer_out_dc_v"
else
  echo "mixer_out_dc_v: measurement failed"
end
if min_vds_load_v < 1e98
  echo "min_vds_load_v = $&min_vds_load_v"
else
  echo "min_vds_load_v: measurement failed"
end
* LOAD SATURATION MARGIN
* Vds less Vdsat of each PMOS load, averaged over whole IF periods. The 10 mV tone at
* the gm gates is about what a -50 dBm input gives after the LNA's 18.5 dB at tt.
if load_margin_p_v < 1e98 & load_margin_n_v < 1e98
  let load_margin_v = load_margin_p_v
  if load_margin_n_v < load_margin_v
    let load_margin_v = load_margin_n_v
  end
  echo "load_margin_v = $&load_margin_v"
else
  echo "load_margin_v: measurement failed"
end
if min_vds_switch_v < 1e98
  echo "min_vds_switch_v = $&min_vds_switch_v"
else
  echo "min_vds_switch_v: measurement failed"
end
if switch_node_min_v < 1e98
  echo "switch_node_min_v = $&switch_node_min_v"
else
  echo "switch_node_min_v: measurement failed"
end
if mixer_a < 1e98 & ifamp_a < 1e98
  let mixer_ma = 1000*mixer_a
  let ifamp_ma = 1000*ifamp_a
  echo "mixer_ma = $&mixer_ma"
  echo "ifamp_ma = $&ifamp_ma"
else
  echo "supply currents: a measurement failed"
end

* SETTLING WITH SETTLE CLOSED
* LO and RF static, SETTLE held closed, a 5 uA differential step into the mixer outputs at 20 ns
alter vloamp dc=0
alter vrfamp dc=0
alter @vset[pwl] = [ 0 0 1u 0 ]
alter vsetctl dc=1
alter @voffset[pulse] = [ 0 1 20n 1n 1n 10u 20u ]
save v(mixp) v(mixn)
tran 0.2n 1.02u
let step_diff = v(mixp)-v(mixn)
foreach name step_start step_final step_cross
  let $name = 1e99
end
meas tran step_start find step_diff at=21n
meas tran step_final find step_diff at=1.02u
if step_start < 1e98 & step_final < 1e98
  let step_mark = step_final-(step_final-step_start)/exp(1)
  meas tran step_cross when step_diff=step_mark rise=1
end
if step_cross < 1e98
  let settle_tau_ns = (step_cross-21n)*1e9
  echo "settle_tau_ns = $&settle_tau_ns"
else
  echo "settle_tau_ns: measurement failed"
end
.endc
.end
