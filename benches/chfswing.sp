Weyquad channel filter output swing at +3 MHz into 10 kohm and 2 pF

.param chf_code = 6
.param ftone = 3e6
.param swing = 1.1              $ V peak differential wanted at CHIP, CHIN
.param t_settle = 3u
.param periods = 6
.csparam ftone = {ftone}
.csparam swing = {swing}
.csparam t_from = {t_settle}
.csparam t_to = {t_settle + periods / ftone}

* SUPPLY, BIAS AND ENABLE
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ven ensource 0 {vdd}
ren ensource en 1k
iref 0 iref 10u
xbias iref en vb vct vlo vcm ibuf vbp vddb 0 bias

* TUNING CODE
vt0 t0source 0 {vdd * (chf_code - 2 * floor(chf_code / 2))}
vt1 t1source 0 {vdd * (floor(chf_code / 2) - 2 * floor(chf_code / 4))}
vt2 t2source 0 {vdd * (floor(chf_code / 4) - 2 * floor(chf_code / 8))}
vt3 t3source 0 {vdd * floor(chf_code / 8)}
rt0 t0source tune0 1k
rt1 t1source tune1 1k
rt2 t2source tune2 1k
rt3 t3source tune3 1k

* QUADRATURE SOURCE
* Each half sits on VCM, as the IF amplifier's outputs do. 665 ohm a side is the IF
* amplifier's closed-loop output impedance at 3 MHz (1.33 kohm differential at tt,
* 1.24 to 1.53 kohm over the corners), taken from the mixer with SETTLE open.
ecm cm 0 vcm 0 1
vip sip cm dc 0 ac 0.5 sin(0 0 {ftone} 0 0 0)
vin sin cm dc 0 ac 0.5 180 sin(0 0 {ftone} 0 0 180)
vqp sqp cm dc 0 ac 0.5 -90 sin(0 0 {ftone} 0 0 -90)
vqn sqn cm dc 0 ac 0.5 90 sin(0 0 {ftone} 0 0 90)
* The source and load resistors are kept out of the noise figure, which is the filter's own.
rip sip iip 665 noisy=0
rin sin iin 665 noisy=0
rqp sqp iqp 665 noisy=0
rqn sqn iqn 665 noisy=0

* FILTER AND LOADS
xchf iip iin iqp iqn chip chin chqp chqn tune0 tune1 tune2 tune3 vcm vbp en vdd 0 chf
rloadi chip chin 10k noisy=0
cloadi chip chin 2p
rloadq chqp chqn 10k noisy=0
cloadq chqp chqn 2p

.control
set num_threads = 1
save v(chip) v(chin) v(vdd) i(vdd) onoise_spectrum

* CODE SEARCH
* As on a tester, the code is the one whose responses at 1 and 3 MHz are closest, taken at
* 27 C and 1.8 V with the corner's process, resistors and capacitors, and then held.
op
let corner_vdd = v(vdd)
set corner_vdd = "$&corner_vdd"
set corner_temp = $temp
option temp = 27
alter vdd dc = 1.8
alter vddb dc = 1.8
alter ven dc = 1.8
set best_code = -1
set best_spread = 1e9
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        alter vt0 dc = $bit0 * 1.8
        alter vt1 dc = $bit1 * 1.8
        alter vt2 dc = $bit2 * 1.8
        alter vt3 dc = $bit3 * 1.8
        ac lin 3 1meg 3meg
        let response = db(v(chip) - v(chin))
        let spread = abs(response[0] - response[2])
        if spread < $best_spread
          set best_spread = "$&spread"
          let code = 8 * $bit3 + 4 * $bit2 + 2 * $bit1 + $bit0
          set best_code = "$&code"
          set best_bits = ( $bit0 $bit1 $bit2 $bit3 )
        end
        destroy
      end
    end
  end
end
echo "chf_code = $best_code"

* The corner's own temperature and supply, with the code held
option temp = $corner_temp
alter vdd dc = $corner_vdd
alter vddb dc = $corner_vdd
alter ven dc = $corner_vdd
alter vt0 dc = $best_bits[1] * $corner_vdd
alter vt1 dc = $best_bits[2] * $corner_vdd
alter vt2 dc = $best_bits[3] * $corner_vdd
alter vt3 dc = $best_bits[4] * $corner_vdd

* RESTING SUPPLY CURRENT
* Taken from a short transient without the tone, at the corner's own supply.
tran 1n 1u 0 1n
let late = time ge 0.5u
let chf_power_mw = -mean(late * i(vdd)) / mean(late) * $corner_vdd * 1e3
echo "chf_power_mw = $&chf_power_mw"

* NOISE
* The output density at the I pair at 2 MHz over the gain of the quadrature drive there, so
* the figure is referred to the differential I input for the wanted sideband.
ac lin 1 2meg 2meg
let passband = abs(v(chip) - v(chin))
set passband_gain = "$&passband"
noise v(chip, chin) vip lin 1 2meg 2meg
let chf_noise_nv = noise1.onoise_spectrum / $passband_gain * 1e9
echo "chf_noise_nv = $&chf_noise_nv"

* Small-signal gain at the tone sets the drive for the wanted swing.
ac lin 1 $&ftone $&ftone
let gain = abs(v(chip) - v(chin))
let drive = swing / gain
let half = drive / 2
set small_gain = "$&gain"
set drive_v = "$&drive"
echo "drive_v = $drive_v"
alter @vip[sin] = [ 0 $&half $&ftone 0 0 0 ]
alter @vin[sin] = [ 0 $&half $&ftone 0 0 180 ]
alter @vqp[sin] = [ 0 $&half $&ftone 0 0 -90 ]
alter @vqn[sin] = [ 0 $&half $&ftone 0 0 90 ]

* LARGE SIGNAL
tran 1n $&t_to 0 1n
linearize v(chip) v(chin)
let out = v(chip) - v(chin)
let w = 2 * pi * ftone
let inside = (time ge t_from) and (time lt t_to)
let share = mean(inside)
let cosine = mean(inside * out * cos(w * time)) * 2 / share
let sine = mean(inside * out * sin(w * time)) * 2 / share
let amplitude = sqrt(cosine^2 + sine^2)
let count = share * length(time)
if count < 100
  echo "swing_compression_db: too few points in the window"
else
  let swing_compression_db = 20 * log10($small_gain * $drive_v / amplitude)
  echo "output_amplitude_v = $&amplitude"
  echo "swing_compression_db = $&swing_compression_db"
end
.endc
.end
