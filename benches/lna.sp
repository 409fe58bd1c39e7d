LNA input match, gain to the transformer secondary and noise figure

* SUPPLY AND CONTROLS
.csparam supply = {vdd}
vsupply VDD 0 {vdd}
venable EN 0 {vdd}
vsettle SETTLE 0 0
vlg LG 0 0

* RF SOURCE
* The source resistor is noiseless, so the noise figure is 10*log10(1 + inoise^2/(4*k*290*50)) with
* inoise referred to the source EMF.
vrf SOURCE 0 dc 0 ac 1
rsource SOURCE RFIN 50 noisy=0

xlna RFIN OUTP OUTN VB VCT SETTLE LG EN VDD 0 lna

* BIAS
* VB and VCT come from the bias block, fed with IREF from its own supply.
vbiassupply VDDBIAS 0 {vdd}
iref VDDBIAS IREF 10u
xbias IREF VDDBIAS VB VCT VLO VCM IBUF VBP VDDBIAS 0 bias

* MIXER GM LOAD
vswitch SWITCH 0 0.45
xmip SWITCH OUTP 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmqp SWITCH OUTP 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmin SWITCH OUTN 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmqn SWITCH OUTN 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* SLEEPING COPIES
* LNAs with EN low and their bias lines at VSS, for the power-down leakage, with LG low and high.
vsleep VDDSLEEP 0 {vdd}
xsleep SLEEPIN SLEEPP SLEEPN 0 0 0 0 0 VDDSLEEP 0 lna
rsleep SLEEPIN 0 50
vsleeplg VDDSLEEPLG 0 {vdd}
xsleeplg SLEEPLGIN SLEEPLGP SLEEPLGN 0 0 0 VDDSLEEPLG 0 VDDSLEEPLG 0 lna
rsleeplg SLEEPLGIN 0 50

.control
op
let lna_ma = -i(vsupply)*1e3
let sleep_na = -i(vsleep)*1e9
let lg_sleep_na = -i(vsleeplg)*1e9
let gm_ma = -i(vswitch)*1e3/4
echo "lna_ma = $&lna_ma"
echo "sleep_na = $&sleep_na"
echo "lg_sleep_na = $&lg_sleep_na"
echo "gm_ma = $&gm_ma"

* 2.30 to 2.60 GHz in 5 MHz steps, so 2.40, 2.44 and 2.48 GHz are points 20, 28 and 36
ac lin 61 2.3e9 2.6e9
let s11 = db(2*v(RFIN)-1)
let gain = db(2*(v(OUTP)-v(OUTN)))
let band = s11[20,36]
let s11_db = vecmax(band)
let gain_240_db = gain[20]
let gain_244_db = gain[28]
let gain_248_db = gain[36]
let grid_error = abs(frequency[20]-2.40e9)+abs(frequency[36]-2.48e9)
if grid_error < 1
  echo "s11_db = $&s11_db"
  echo "gain_240_db = $&gain_240_db"
  echo "gain_244_db = $&gain_244_db"
  echo "gain_248_db = $&gain_248_db"
else
  echo "frequency grid is off, no figures"
end

* the trailing 1 keeps each device's integrated noise for the poly resistor check
noise v(OUTP,OUTN) vrf lin 9 2.40e9 2.48e9 1
setplot noise1
let nf = 10*log10(1+inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_db = vecmax(nf)
echo "nf_db = $&nf_db"

* poly resistors must show up in the noise, else the kit model has lost its thermal noise
setplot noise2
let tank_noise = onoise_total_r.xlna.xrtank.rbody^2+onoise_total_r.xlna.xrtank.rhead^2
let bias_noise = onoise_total_r.xlna.xrbias.rbody^2+onoise_total_r.xlna.xrbias.rhead^2
let poly_noise_pct = 100*(tank_noise+bias_noise)/onoise_total^2
echo "poly_noise_pct = $&poly_noise_pct"

* LOW GAIN
* The same LNA with LG high, its plots numbered after the high-gain ones
alter vlg dc = $&supply
op
let lg_lna_ma = -i(vsupply)*1e3
echo "lg_lna_ma = $&lg_lna_ma"
ac lin 61 2.3e9 2.6e9
let s11 = db(2*v(RFIN)-1)
let gain = db(2*(v(OUTP)-v(OUTN)))
let band = s11[20,36]
let lg_s11_db = vecmax(band)
let lg_gain_244_db = gain[28]
let gain_step_db = ac1.gain_244_db - lg_gain_244_db
let grid_error = abs(frequency[20]-2.40e9)+abs(frequency[36]-2.48e9)
if grid_error < 1
  echo "lg_s11_db = $&lg_s11_db"
  echo "lg_gain_244_db = $&lg_gain_244_db"
  echo "gain_step_db = $&gain_step_db"
else
  echo "frequency grid is off, no figures"
end
noise v(OUTP,OUTN) vrf lin 9 2.40e9 2.48e9 1
setplot noise3
let nf = 10*log10(1+inoise_spectrum^2/(4*1.380649e-23*290*50))
let lg_nf_db = vecmax(nf)
echo "lg_nf_db = $&lg_nf_db"
.endc

.end
