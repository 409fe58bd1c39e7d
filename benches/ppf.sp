Octet-phase filter loaded by the eight LO buffers, small signal at the LO

.param flo = 1.216e9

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
vlop LOPSOURCE 0 dc 0 ac 1
vlon LONSOURCE 0 dc 0 ac 1 180
rlop LOPSOURCE LOP 50
rlon LONSOURCE LON 50
* flo in GHz as a node voltage, so that .control can read it
vlofrequency LOFREQUENCY 0 {flo*1e-9}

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

* SLEEPING BUFFER
* EN low, IBUF pulled to VDD and VLO at VSS, as the bias block leaves them when disabled.
vsleep VDDSLEEP 0 {vdd}
xsleep SLEEPIN SLEEPOUT 0 VDDSLEEP 0 VDDSLEEP 0 lobuf
rsleep SLEEPIN 0 1k

.control
op
let buffers_ma = -i(vbuffers)*1e3
let sleep_na = -i(vsleep)*1e9
echo "buffers_ma = $&buffers_ma"
echo "sleep_na = $&sleep_na"
let f = v(LOFREQUENCY)*1e9

echo "flo $&f" > taps.meta
ac lin 1 $&f $&f

* TAP PHASORS
* weyquad.taps takes the I-to-Q error from them, with the model's sign.
wrdata taps.txt v(PH0) v(PH1) v(PH2) v(PH3) v(PH4) v(PH5) v(PH6) v(PH7)

* TAP PHASES AND AMPLITUDES
* Each tap's error is its phase against PH0 less k x 45 degrees, wrapped to +-180.
let error = vector(8)
let amplitude = vector(8)
let gate = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let e = (ph(v(PH$k))-ph(v(PH0)))*180/pi-45*$k
  let error[$k] = e-360*floor((e+180)/360)
  let amplitude[$k] = mag(v(PH$k))
  let gate[$k] = mag(v(LO$k))/mag(v(PH$k))
end

* I AND Q GROUPS
let i_amplitude = (amplitude[0]+amplitude[2]+amplitude[4]+amplitude[6])/4
let q_amplitude = (amplitude[1]+amplitude[3]+amplitude[5]+amplitude[7])/4
let iq_gain_db = 20*log10(q_amplitude/i_amplitude)
let tap_gain_db = 20*log10(mean(amplitude))

* ADJACENT TAPS
* PH(k+1) against PHk, less 45 degrees, the worst of the eight pairs.
let adjacent = vector(8)
foreach k 0 1 2 3 4 5 6
  let adjacent[$k] = abs(error[$k+1]-error[$k])
end
let adjacent[7] = abs(error[0]-error[7])
let adjacent_error_deg = vecmax(adjacent)

* PHASE SENSE, BUFFER GAIN AND INPUT IMPEDANCE OF EACH LEG
let e1 = (ph(v(PH1))-ph(v(PH0)))*180/pi
let ph1_lead_deg = e1-360*floor((e1+180)/360)
let buffer_gain_db = 20*log10(mean(gate))
let zin = 50*v(LOP)/(1-v(LOP))
let zin_real_ohm = real(zin)
let zin_imag_ohm = imag(zin)

echo "iq_gain_db = $&iq_gain_db"
echo "tap_gain_db = $&tap_gain_db"
echo "adjacent_error_deg = $&adjacent_error_deg"
echo "ph1_lead_deg = $&ph1_lead_deg"
echo "buffer_gain_db = $&buffer_gain_db"
echo "zin_real_ohm = $&zin_real_ohm"
echo "zin_imag_ohm = $&zin_imag_ohm"
.endc

.end
