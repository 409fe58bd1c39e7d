LNA input match and noise figure against frequency, with pad capacitance added at RFIN

.param cpad = 0         $ pad and ESD capacitance added from RFIN to VSS
.csparam cpad = {cpad}

* SUPPLY AND CONTROLS
vsupply VDD 0 {vdd}
venable EN 0 {vdd}
vsettle SETTLE 0 0
vlg LG 0 0

* RF SOURCE
* The source resistor is noiseless, so the noise figure is 10*log10(1 + inoise^2/(4*k*290*50)) with
* inoise referred to the source EMF.
vrf SOURCE 0 dc 0 ac 1
rsource SOURCE RFIN 50 noisy=0
* The pad stands outside the macro, so it is an ideal capacitor like the IF loads.
cpad RFIN 0 {cpad}

xlna RFIN OUTP OUTN VB VCT SETTLE LG EN VDD 0 lna

* BIAS
vbiassupply VDDBIAS 0 {vdd}
iref VDDBIAS IREF 10u
xbias IREF VDDBIAS VB VCT VLO VCM IBUF VBP VDDBIAS 0 bias

* MIXER GM LOAD
vswitch SWITCH 0 0.45
xmip SWITCH OUTP 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmqp SWITCH OUTP 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmin SWITCH OUTN 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmqn SWITCH OUTN 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.control
op

* 2.30 to 2.60 GHz in 5 MHz steps, so 2.40 and 2.48 GHz are points 20 and 36
ac lin 61 2.3e9 2.6e9
let s11 = db(2*v(RFIN)-1)
let gain = db(2*(v(OUTP)-v(OUTN)))
let band = s11[20,36]
let s11_db = vecmax(band)
let grid_error = abs(frequency[20]-2.40e9)+abs(frequency[36]-2.48e9)
if grid_error < 1
  echo "s11_db = $&s11_db"
else
  echo "frequency grid is off, no figures"
end
set wr_singlescale
wrdata lna_ac.txt s11 gain

noise v(OUTP,OUTN) vrf lin 61 2.3e9 2.6e9
setplot noise1
let nf = 10*log10(1+inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_band = nf[20,36]
let nf_db = vecmax(nf_band)
echo "nf_db = $&nf_db"
wrdata lna_noise.txt nf
echo "cpad $&cpad" > lna.meta
.endc

.end
