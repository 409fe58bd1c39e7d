Weyquad chain through the channel filter, frf to 2 MHz at the CH outputs

* The bench sets frf, chf_code (the code that the search found), t_start and t_stop.

.param fif = 2e6
.param flo = {(frf - fif) / 2}
.param rf_emf = 2e-3     $ -50 dBm available from 50 ohm
.param lo_emf = 1.12     $ 8 dBm available in total from the two legs
.param t_settle = 0.15u
.param lg = 0           $ high gain
.csparam fif = {fif}
.csparam rf_emf = {rf_emf}
.csparam t_start = {t_start}
.csparam t_save = {t_start - 1n}
.csparam t_stop = {t_stop}

.include ../receiver.spice

.save v(chip) v(chin) v(chqp) v(chqn)

.control
set num_threads=1
* 20 ps steps, as in the receiver benches
tran 5p $&t_stop $&t_save 20p
wrdata ch.txt v(chip)-v(chin) v(chqp)-v(chqn)
echo "fif $&fif emf $&rf_emf start $&t_start stop $&t_stop" > ch.meta
.endc
.end
