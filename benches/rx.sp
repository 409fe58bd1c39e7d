Weyquad receiver, RF tone at frf to the 8 MHz test IF

.param frf = 2.44e9
.param fif = 8e6
.param flo = {(frf - fif) / 2}
.param rf_emf = 2e-3     $ -50 dBm available from 50 ohm
.param lo_emf = 1.12     $ 8 dBm available in total from the two legs
.param t_settle = 0.15u
.param lg = 0           $ high gain
.param chf_code = 6     $ nominal
.param t_start = 0.25u
.param t_stop = 0.5u     $ two IF periods, whole RF and LO periods too
.csparam fif = {fif}
.csparam rf_emf = {rf_emf}
.csparam t_start = {t_start}
.csparam t_save = {t_start - 1n}
.csparam t_stop = {t_stop}
.csparam supply = {vdd}

.include receiver.spice

.save v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd)
.save v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn)
.save v(xdut.xmixi.s1) v(xdut.xmixi.s2) v(xdut.xmixq.s1) v(xdut.xmixq.s2)
.save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

.control
* Steps of 20 ps, 20 to a 2.48 GHz period, are left to the truncation-error control. Against
* 10 ps at tt they moved the gain by 0.04 dB, image rejection by 0.01 dB and 2LO leakage by
* 0.2 dB, at two thirds of the CPU time.
tran 5p $&t_stop $&t_save 20p
wrdata if.txt v(ifip)-v(ifin) v(ifqp)-v(ifqn)
echo "fif $&fif emf $&rf_emf start $&t_start stop $&t_stop" > if.meta

* MIXER HEADROOM
* The lower output of a mixer less its higher source node bounds every switch's
* Vds, and VDD less the higher output bounds each load's.
let mixer_out_dc_v = mean(v(xdut.mip) + v(xdut.min) + v(xdut.mqp) + v(xdut.mqn)) / 4
let ilow = (v(xdut.mip) + v(xdut.min) - abs(v(xdut.mip) - v(xdut.min))) / 2
let ihigh = (v(xdut.mip) + v(xdut.min) + abs(v(xdut.mip) - v(xdut.min))) / 2
let qlow = (v(xdut.mqp) + v(xdut.mqn) - abs(v(xdut.mqp) - v(xdut.mqn))) / 2
let qhigh = (v(xdut.mqp) + v(xdut.mqn) + abs(v(xdut.mqp) - v(xdut.mqn))) / 2
let inode_low = (v(xdut.xmixi.s1) + v(xdut.xmixi.s2) - abs(v(xdut.xmixi.s1) - v(xdut.xmixi.s2))) / 2
let inode_high = (v(xdut.xmixi.s1) + v(xdut.xmixi.s2) + abs(v(xdut.xmixi.s1) - v(xdut.xmixi.s2))) / 2
let qnode_low = (v(xdut.xmixq.s1) + v(xdut.xmixq.s2) - abs(v(xdut.xmixq.s1) - v(xdut.xmixq.s2))) / 2
let qnode_high = (v(xdut.xmixq.s1) + v(xdut.xmixq.s2) + abs(v(xdut.xmixq.s1) - v(xdut.xmixq.s2))) / 2
let min_vds_switch_v = vecmin(ilow - inode_high)
let other = vecmin(qlow - qnode_high)
if other lt min_vds_switch_v
  let min_vds_switch_v = other
end
let min_vds_load_v = supply - vecmax(ihigh)
let other = supply - vecmax(qhigh)
if other lt min_vds_load_v
  let min_vds_load_v = other
end
let switch_node_min_v = vecmin(inode_low)
let other = vecmin(qnode_low)
if other lt switch_node_min_v
  let switch_node_min_v = other
end
print mixer_out_dc_v min_vds_load_v min_vds_switch_v switch_node_min_v

* LO AT THE SWITCH GATES
* Amplitude is half the peak-to-peak swing over the record, the smallest of the eight.
let gate_amp_min_v = 10
foreach gate lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
  let amplitude = (vecmax(v(xdut.{$gate})) - vecmin(v(xdut.{$gate}))) / 2
  if amplitude lt gate_amp_min_v
    let gate_amp_min_v = amplitude
  end
end
print gate_amp_min_v

let power_mw = -mean(i(vdd)) * supply * 1e3
print power_mw
.endc
