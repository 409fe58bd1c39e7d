LO level at the switch gates, filter and eight buffers in transient

.param flo = 1.216e9
.param lo_emf = 1.12
.param settle_ns = 20

* SUPPLY AND CONTROLS
vsupply VDD 0 {vdd}
vbuffers VDDLO 0 {vdd}
venable EN 0 {vdd}

* BIAS
* Unit diode of the bias block at 10 uA, and the switch-gate DC.
iunit IBUF 0 10u
xmunit IBUF IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlo VLO 0 1.1

* LO SOURCE
vlop LOPSOURCE 0 dc 0 ac 1 sin(0 {lo_emf} {flo})
vlon LONSOURCE 0 dc 0 ac 1 180 sin(0 {-lo_emf} {flo})
rlop LOPSOURCE LOP 50
rlon LONSOURCE LON 50
* flo in GHz and the settling time in ns as node voltages, read by the control block
vlofrequency LOFREQUENCY 0 {flo*1e-9}
vsettle SETTLETIME 0 {settle_ns}

* FILTER AND BUFFERS
xppf LOP LON PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 0 ppf
xbuf0 PH0 LO0 VLO IBUF EN VDDLO 0 lobuf
xbuf1 PH1 LO1 VLO IBUF EN VDDLO 0 lobuf
xbuf2 PH2 LO2 VLO IBUF EN VDDLO 0 lobuf
xbuf3 PH3 LO3 VLO IBUF EN VDDLO 0 lobuf
xbuf4 PH4 LO4 VLO IBUF EN VDDLO 0 lobuf
xbuf5 PH5 LO5 VLO IBUF EN VDDLO 0 lobuf
xbuf6 PH6 LO6 VLO IBUF EN VDDLO 0 lobuf
xbuf7 PH7 LO7 VLO IBUF EN VDDLO 0 lobuf

* SWITCH GATES
* Two mixer switches on each buffer, sources at the switch node and drains at the output common mode.
vswitch SWITCH 0 0.45
vdrain DRAIN 0 0.9
xsw0a DRAIN LO0 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw0b DRAIN LO0 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw1a DRAIN LO1 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw1b DRAIN LO1 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw2a DRAIN LO2 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw2b DRAIN LO2 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw3a DRAIN LO3 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw3b DRAIN LO3 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw4a DRAIN LO4 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw4b DRAIN LO4 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw5a DRAIN LO5 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw5b DRAIN LO5 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw6a DRAIN LO6 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw6b DRAIN LO6 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw7a DRAIN LO7 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw7b DRAIN LO7 SWITCH 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
clo0 LO0 0 6f  $ wire estimate, as in rxcore
clo1 LO1 0 6f  $ wire estimate
clo2 LO2 0 6f  $ wire estimate
clo3 LO3 0 6f  $ wire estimate
clo4 LO4 0 6f  $ wire estimate
clo5 LO5 0 6f  $ wire estimate
clo6 LO6 0 6f  $ wire estimate
clo7 LO7 0 6f  $ wire estimate

.save v(PH0) v(PH1) v(PH2) v(PH3) v(PH4) v(PH5) v(PH6) v(PH7)
.save v(LO0) v(LO1) v(LO2) v(LO3) v(LO4) v(LO5) v(LO6) v(LO7)
.save i(vbuffers) v(LOFREQUENCY) v(SETTLETIME) v(VLO)

.control
op
let lofrequency = v(LOFREQUENCY)*1e9
let settletime = v(SETTLETIME)*1e-9
let vlo = v(VLO)
set flo = "$&lofrequency"
set settle = "$&settletime"
set vlo = "$&vlo"

* SMALL-SIGNAL GAIN OF THE BUFFERS
ac lin 1 $flo $flo
let gain = 0
foreach k 0 1 2 3 4 5 6 7
  let gain = gain+mag(v(LO$k))/mag(v(PH$k))/8
end
let small_gain_db = 20*log10(gain)
echo "small_gain_db = $&small_gain_db"
set gain = "$&gain"

* TRANSIENT
* The run starts from the operating point and records four whole periods, 64 points each, after
* settle_ns. At 20 ns the gate amplitudes are within 0.3 % and the current within 3 % of their values
* at 200 ns. The current lags because IBUF, held only by the bench's 10 uA diode, takes about 80 ns
* to recover after the LO starts.
let period = 1/$flo
let step = period/64
let stop = $settle+4*period
tran $&step $&stop $settle

* AMPLITUDES AND PHASES
* A gate's amplitude is the smaller of its peaks above and below VLO.
linearize v(PH0) v(PH1) v(PH2) v(PH3) v(PH4) v(PH5) v(PH6) v(PH7) v(LO0) v(LO1) v(LO2) v(LO3) v(LO4) v(LO5) v(LO6) v(LO7) i(vbuffers)
let last = 4*64-1
let t = time[0,last]
let w = 2*pi*$flo
let tap = vector(8)
let peak = vector(8)
let phase = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let x = v(PH$k)[0,last]
  let tap[$k] = (vecmax(x)-vecmin(x))/2
  let y = v(LO$k)[0,last]
  let above = vecmax(y) - $vlo
  let below = $vlo - vecmin(y)
  let peak[$k] = (above+below)/2-abs(above-below)/2
  let a = mean(y*cos(w*t))
  let b = mean(y*sin(w*t))
  let phase[$k] = ph(a-j(b))*180/pi
end
let tap_amp_min_v = vecmin(tap)
let tap_amp_max_v = vecmax(tap)
let gate_amp_min_v = vecmin(peak)
let gate_amp_max_v = vecmax(peak)
let error = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let e = phase[$k]-phase[0]-45*$k
  let error[$k] = e-360*floor((e+180)/360)
end
* Q group against I group, as in the ppf bench
let gate_iq_error_deg = (error[1]+error[3]+error[5]+error[7]-error[0]-error[2]-error[4]-error[6])/2
let current = -i(vbuffers)[0,last]
let ibuf_total_ma = mean(current)*1e3
echo "tap_amp_min_v = $&tap_amp_min_v"
echo "tap_amp_max_v = $&tap_amp_max_v"
echo "gate_amp_min_v = $&gate_amp_min_v"
echo "gate_amp_max_v = $&gate_amp_max_v"
echo "ibuf_total_ma = $&ibuf_total_ma"
* Phases and slopes mean nothing without a swing, so they need 50 mV at every gate.
let swing = gate_amp_min_v gt 0.05
if swing
  echo "gate_iq_error_deg = $&gate_iq_error_deg"
else
  echo "the gates barely swing, so no gate_iq_error_deg"
end

* CROSSING SLOPE
* The crossing is where a gate rises through the gate 90 degrees ahead of it (PHk and PHk+2, the two
* switches that hand the current over in one mixer). The ratio is the slope of their difference
* there, divided by the slope that two sines of the taps' amplitudes, amplified by the small-signal
* gain, would have, which is gain x 2 pi flo x sin(45 degrees) x (tap k + tap k+2). Each ratio is
* the mean over the four crossings recorded, one a period, and the figure is the worst of the eight
* pairs.
let ratio = vector(8)
let found = 0
foreach k 0 1 2 3 4 5 6 7
  let next = ($k+2)%8
  set next = "$&next"
  let difference = v(LO$k)-v(LO$next)
  let before = difference[0,last]
  let after = difference[1,last+1]
  let rising = (before lt 0)*(after ge 0)
  let crossings = mean(rising)*(last+1)
  if crossings = 4
    let found = found+1
    let slope = mean(rising*(after-before))*(last+1)/crossings/(t[1]-t[0])
    let ratio[$k] = slope/($gain*w*sqrt(0.5)*(tap[$k]+tap[$next]))
  end
end
let crossing_slope_ratio = vecmin(ratio)
if swing and found = 8
  echo "crossing_slope_ratio = $&crossing_slope_ratio"
else
  echo "the gates do not cross once a period, so no crossing_slope_ratio"
end
.endc

.end
