Weyquad 2LO leakage to RFIN, RF source idle

.param frf = 2.44e9
.param fif = 8e6
.param flo = {(frf - fif) / 2}
.param rf_emf = 0        $ the RF source is idle; only its 50 ohm remains
.param lo_emf = 1.12
.param t_settle = 0.15u
.param lg = 0           $ high gain
.param chf_code = 6     $ nominal
.param t_start = 0.25u
.param t_stop = 0.5u     $ whole periods of the LO and of 2LO
.csparam flo = {flo}
.csparam t_start = {t_start}
.csparam t_save = {t_start - 1n}
.csparam t_stop = {t_stop}

.include receiver.spice

.save v(rfin)

.control
* Steps of 20 ps, 20 to a 2.48 GHz period, are left to the truncation-error control. Against
* 10 ps at tt they moved the gain by 0.04 dB, image rejection by 0.01 dB and 2LO leakage by
* 0.2 dB, at two thirds of the CPU time.
tran 5p $&t_stop $&t_save 20p
wrdata rfin.txt v(rfin)
echo "flo $&flo start $&t_start stop $&t_stop" > rfin.meta
.endc
