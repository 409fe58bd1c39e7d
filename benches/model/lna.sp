Weyquad model, LNA gain to the transformer secondary and noise figure at frf, high and low gain

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vsettle settle 0 0
vlg lg 0 0
vref ref 0 {vdd}
iref ref iref 10u
xbias iref en vb vct vlo vcm ibuf vbp ref 0 bias

* RF SOURCE
* The source resistor is noiseless, so the noise figure is 10*log10(1 + inoise^2/(4*k*290*50)) with
* inoise referred to the source EMF.
vrf source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
xlna rfin outp outn vb vct settle lg en vdd 0 lna

* MIXER GM LOAD
* Both mixers' gm devices, with their drains held where the switch nodes sit, as in the LNA testbench.
vswitch switch 0 0.45
xmip switch outp 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmqp switch outp 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmin switch outn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmqn switch outn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.control
set num_threads=1

* HIGH GAIN
* Gain is the differential secondary voltage over the available voltage, half the EMF.
ac lin 1 $&frf $&frf
let lna_gain = abs(2 * (v(outp) - v(outn)))
echo "lna_gain = $&lna_gain"

noise v(outp,outn) vrf lin 1 $&frf $&frf
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
echo "lna_nf_db = $&nf_db"

* LOW GAIN
alter vlg dc = $&supply
ac lin 1 $&frf $&frf
let lna_gain_low = abs(2 * (v(outp) - v(outn)))
echo "lna_gain_low = $&lna_gain_low"

noise v(outp,outn) vrf lin 1 $&frf $&frf
let nf_low_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
echo "lna_nf_low_db = $&nf_low_db"
.endc
.end
