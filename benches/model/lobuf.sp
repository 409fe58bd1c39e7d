Weyquad model, LO buffer at the LO: gain to the switch gates, input admittance, output impedance

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref iref 10u
ven en 0 {vdd}
xbias iref en vb vct vlo vcm ibuf vbp vdd 0 bias

* BUFFER UNDER TEST
* vprobe carries the current into the switch gates, for the load admittance.
vtap tap 0 dc 0 ac 1
xbuf tap out vlo ibuf en vdd 0 lobuf
vprobe out gate0 dc 0
iinject 0 out dc 0 ac 0

* MIXER AS LOAD
* Each gate pin drives two switches. The other three pins come from buffers whose inputs are quiet.
xbuf90 0 gate90 vlo ibuf en vdd 0 lobuf
xbuf180 0 gate180 vlo ibuf en vdd 0 lobuf
xbuf270 0 gate270 vlo ibuf en vdd 0 lobuf
cwire0 gate0 0 6f  $ wire estimate of the receiver core, buffer to switch gates
cwire90 gate90 0 6f
cwire180 gate180 0 6f
cwire270 gate270 0 6f
xmix vct vct gate0 gate90 gate180 gate270 mixp mixn vcm vbp en vdd 0 mixer
xif mixp mixn ifp ifn 0 vcm vbp en vdd 0 ifamp
rload ifp ifn 10k
cload ifp ifn 2p

.control
set num_threads=1

* DRIVEN FROM THE TAP
ac lin 1 $&flo $&flo
let gain = v(gate0)
let input = -i(vtap)
let load = i(vprobe) / v(gate0)

* DRIVEN AT THE OUTPUT, TAP QUIET
alter vtap ac = 0
alter iinject ac = 1
ac lin 1 $&flo $&flo
let total = v(out)
let source = 1 / (1 / total - ac1.load)

let gain_re = real(ac1.gain)
let gain_im = imag(ac1.gain)
let input_re = real(ac1.input)
let input_im = imag(ac1.input)
let source_re = real(source)
let source_im = imag(source)
let load_re = real(ac1.load)
let load_im = imag(ac1.load)
echo "buffer_gain_re = $&gain_re"
echo "buffer_gain_im = $&gain_im"
echo "buffer_input_re = $&input_re"
echo "buffer_input_im = $&input_im"
echo "buffer_source_re = $&source_re"
echo "buffer_source_im = $&source_im"
echo "buffer_load_re = $&load_re"
echo "buffer_load_im = $&load_im"
.endc
.end
