Weyquad receiver in low gain, RF tone at frf to the 8 MHz test IF at -50 and -20 dBm

.param frf = 2.44e9
.param fif = 8e6
.param flo = {(frf - fif) / 2}
.param rf_emf = 2e-3     $ -50 dBm available from 50 ohm
.param rf_strong = 63.2e-3  $ -20 dBm, the standard's largest input
.param lo_emf = 1.12     $ 8 dBm available in total from the two legs
.param t_settle = 0.15u
.param lg = 1           $ low gain
.param chf_code = 6     $ nominal
.param t_start = 0.25u
.param t_stop = 0.5u     $ two IF periods, whole RF and LO periods too
.csparam frf = {frf}
.csparam fif = {fif}
.csparam rf_emf = {rf_emf}
.csparam rf_strong = {rf_strong}
.csparam t_start = {t_start}
.csparam t_save = {t_start - 1n}
.csparam t_stop = {t_stop}
.csparam supply = {vdd}

.include receiver.spice

.save v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd)

.control
set num_threads=1

* WEAK TONE
* Steps of 20 ps, 20 to a 2.48 GHz period, are left to the truncation-error control. Against
* 10 ps at tt they moved the gain by 0.04 dB, image rejection by 0.01 dB and 2LO leakage by
* 0.2 dB, at two thirds of the CPU time.
tran 5p $&t_stop $&t_save 20p
wrdata weak.txt v(ifip)-v(ifin) v(ifqp)-v(ifqn)
echo "fif $&fif emf $&rf_emf start $&t_start stop $&t_stop" > weak.meta
let power_mw = -mean(i(vdd)) * supply * 1e3
print power_mw

* STRONG TONE
* The first run's vectors stay in plot tran1, and this run makes tran2.
alter @vrf[sin] = [ 0 $&rf_strong $&frf ]
tran 5p $&t_stop $&t_save 20p
wrdata strong.txt v(ifip)-v(ifin) v(ifqp)-v(ifqn)
echo "fif $&fif emf $&rf_strong start $&t_start stop $&t_stop" > strong.meta
.endc
