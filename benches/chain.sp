Weyquad chain, 2.402 GHz to a 2 MHz IF

.param frf = 2.402e9
.param fif = 2e6
.param flo = {(frf - fif) / 2}
.param rf_emf = 2e-3     $ -50 dBm available from 50 ohm
.param lo_emf = 1.12     $ 8 dBm available in total from the two legs
.param t_settle = 0.15u
.param lg = 0           $ high gain
.param chf_code = 6     $ nominal
.param t_start = 0.35u
.param t_stop = 0.85u    $ one whole 2 MHz period
.csparam fif = {fif}
.csparam rf_emf = {rf_emf}
.csparam t_start = {t_start}
.csparam t_save = {t_start - 1n}
.csparam t_stop = {t_stop}
.csparam supply = {vdd}

.include receiver.spice

.save v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd)

.control
* Steps of 20 ps, 20 to a 2.48 GHz period, are left to the truncation-error control. Against
* 10 ps at tt they moved the gain by 0.04 dB, image rejection by 0.01 dB and 2LO leakage by
* 0.2 dB, at two thirds of the CPU time.
tran 5p $&t_stop $&t_save 20p
wrdata if.txt v(ifip)-v(ifin) v(ifqp)-v(ifqn)
echo "fif $&fif emf $&rf_emf start $&t_start stop $&t_stop" > if.meta

* Power is the VDD current over the record; IREF comes from its own supply.
let power_mw = -mean(i(vdd)) * supply * 1e3
print power_mw
.endc
