Weyquad model, bias settling of the receiver core after EN, LO and RF idle

* The bench sets the sequencer's edges (t_bias, t_rf, t_settle_on, t_settle_off) and t_end.

.param chf_code = 6     $ nominal

* SUPPLIES AND REFERENCE
vbias vddbias 0 {vdd}
vlna vddlna 0 {vdd}
vlo vddlo 0 {vdd}
vmixi vddmixi 0 {vdd}
vmixq vddmixq 0 {vdd}
vifi vddifi 0 {vdd}
vifq vddifq 0 {vdd}
vchf vddchf 0 {vdd}
vref ref 0 {vdd}
* The SoC's reference is a PMOS mirror on its own supply, with 1.3 Mohm (slow_cold) to
* 11 Mohm (fast_hot) at the pin. It runs into that supply when the macro opens the pin.
iset refdiode 0 10u
xsocd refdiode refdiode ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsoco iref refdiode ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RF AND LO IDLE
rrf rfin 0 50
rlop lop 0 50
rlon lon 0 50

* CONTROLS ON THE SEQUENCER'S TIMELINE
vbiasen biassource 0 pwl(0 0 {t_bias} 0 {t_bias + 1n} {vdd})
rbiasen biassource bias_en 100
vrfen rfsource 0 pwl(0 0 {t_rf} 0 {t_rf + 1n} {vdd})
rrfen rfsource rf_en 100
vsettle settlesource 0 pwl(0 0 {t_settle_on} 0 {t_settle_on + 1n} {vdd} {t_settle_off} {vdd} {t_settle_off + 1n} 0)
rsettle settlesource settle 100

vlg lgsource 0 0
rlg lgsource lg 1k

xcore rfin lop lon ifip ifin ifqp ifqn chip chin chqp chqn iref chf_tune0 chf_tune1 chf_tune2 chf_tune3 bias_en rf_en settle lg
+ vddbias vddlna vddlo vddmixi vddmixq vddifi vddifq vddchf 0 rxcore

* IF LOADS
rloadi ifip ifin 10k
cloadi ifip ifin 2p
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 2p

* CHANNEL FILTER CODE AND CH LOADS
vtune0 tune0source 0 {vdd * (chf_code - 2 * floor(chf_code / 2))}
vtune1 tune1source 0 {vdd * (floor(chf_code / 2) - 2 * floor(chf_code / 4))}
vtune2 tune2source 0 {vdd * (floor(chf_code / 4) - 2 * floor(chf_code / 8))}
vtune3 tune3source 0 {vdd * (floor(chf_code / 8) - 2 * floor(chf_code / 16))}
rtune0 tune0source chf_tune0 1k
rtune1 tune1source chf_tune1 1k
rtune2 tune2source chf_tune2 1k
rtune3 tune3source chf_tune3 1k
rloadchi chip chin 10k
cloadchi chip chin 2p
rloadchq chqp chqn 10k
cloadchq chqp chqn 2p

.save i(vbias) i(vlna) i(vlo) i(vmixi) i(vmixq) i(vifi) i(vifq)
.save v(xcore.vb) v(xcore.vct) v(xcore.vlo) v(xcore.vcm)

.control
set num_threads=1
tran 1n $&t_end 0 1n
wrdata bias.txt i(vbias) i(vlna) i(vlo) i(vmixi) i(vmixq) i(vifi) i(vifq) v(xcore.vb) v(xcore.vct) v(xcore.vlo) v(xcore.vcm)
.endc
.end
