Weyquad channel filter code search, IF amplifiers and filter in .ac at every CHF_TUNE code

* The bench sets the header to 27 C and 1.8 V with the corner's process, resistors and
* capacitors, and sets chf_code to any code, which the search then overrides.

.include filter.spice

.csparam supply = {vdd}

.control
set num_threads=1

* Each code's I and Q responses at 1, 2 and 3 MHz, Q at -90 degrees.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $code
  let bit0 = level - 2 * floor(level / 2)
  let bit1 = floor(level / 2) - 2 * floor(level / 4)
  let bit2 = floor(level / 4) - 2 * floor(level / 8)
  let bit3 = floor(level / 8) - 2 * floor(level / 16)
  let tune0 = bit0 * supply
  let tune1 = bit1 * supply
  let tune2 = bit2 * supply
  let tune3 = bit3 * supply
  alter vtune0 dc = $&tune0
  alter vtune1 dc = $&tune1
  alter vtune2 dc = $&tune2
  alter vtune3 dc = $&tune3
  ac lin 3 1meg 3meg
  wrdata search{$code}.txt v(chip)-v(chin) v(chqp)-v(chqn)
end
.endc
.end
