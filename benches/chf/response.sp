Weyquad channel filter response and supply at the corner, IF amplifiers and filter

* The bench sets chf_code to the code that the search found, and t_enable, t_power_from,
* t_power_to and t_stop for the supply transient.

.include filter.spice

.csparam supply = {vdd}
.csparam t_enable = {t_enable}
.csparam t_enable_edge = {t_enable + 1n}
.csparam t_power_from = {t_power_from}
.csparam t_power_to = {t_power_to}
.csparam t_power_mid = {(t_power_from + t_power_to) / 2}
.csparam t_stop = {t_stop}

.save v(chip) v(chin) v(chqp) v(chqn) i(vchf)

.control
set num_threads=1

* POSITIVE AND NEGATIVE FREQUENCY
* The 10 kHz grid puts 1, 2, 3, 7, 8 and 12 MHz on its points.
ac lin 1101 1meg 12meg
wrdata positive.txt v(chip)-v(chin) v(chqp)-v(chqn)
alter @isigq[acphase] = 90
ac lin 1101 1meg 12meg
wrdata negative.txt v(chip)-v(chin) v(chqp)-v(chqn)

* FILTER SUPPLY
* The filter wakes with EN, and its current is averaged over two halves of the window, which
* the bench compares before it takes the power.
alter @ven[pwl] = [ 0 0 $&t_enable 0 $&t_enable_edge $&supply ]
tran 1n $&t_stop 0 10n
let first_a = 1e99
let second_a = 1e99
meas tran first_a avg i(vchf) from=$&t_power_from to=$&t_power_mid
meas tran second_a avg i(vchf) from=$&t_power_mid to=$&t_power_to
if first_a < 1e98 & second_a < 1e98
  let power_first_mw = -first_a * supply * 1e3
  let power_second_mw = -second_a * supply * 1e3
  echo "power_first_mw = $&power_first_mw"
  echo "power_second_mw = $&power_second_mw"
else
  echo "chf power: measurement failed"
end
.endc
.end
