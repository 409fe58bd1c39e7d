Weyquad model, admittance of one filter resistor and one filter capacitor at the LO

* The bench places one resistor unit between ra and rb and one capacitor unit from ca to ground,
* each as the extracted filter draws it.

vra ra 0 dc 0 ac 1
vrb rb 0 dc 0 ac 0
vca ca 0 dc 0 ac 1

.control
set num_threads=1

* RESISTOR, DRIVEN FROM EACH END
ac lin 1 $&flo $&flo
let series = i(vrb)
let shunt_a = -i(vra) - i(vrb)
let capacitor = -i(vca)
alter vra ac = 0
alter vrb ac = 1
ac lin 1 $&flo $&flo
let shunt_b = -i(vrb) - i(vra)

let series_re = real(ac1.series)
let series_im = imag(ac1.series)
let shunt_a_re = real(ac1.shunt_a)
let shunt_a_im = imag(ac1.shunt_a)
let shunt_b_re = real(shunt_b)
let shunt_b_im = imag(shunt_b)
let capacitor_re = real(ac1.capacitor)
let capacitor_im = imag(ac1.capacitor)
echo "unit_r_series_re = $&series_re"
echo "unit_r_series_im = $&series_im"
echo "unit_r_shunt_a_re = $&shunt_a_re"
echo "unit_r_shunt_a_im = $&shunt_a_im"
echo "unit_r_shunt_b_re = $&shunt_b_re"
echo "unit_r_shunt_b_im = $&shunt_b_im"
echo "unit_c_re = $&capacitor_re"
echo "unit_c_im = $&capacitor_im"
.endc
.end
