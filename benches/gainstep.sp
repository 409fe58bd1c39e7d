Weyquad core awake, LG stepped to low gain and back, LO static

.param lg_hold = 10u            $ ten coupling time constants in each state
.param t_rise = 1u
.param t_fall = {t_rise + lg_hold}
.param t_end = {t_fall + lg_hold}
.param t_after = 1u             $ the SoC discards the IF for this long after a change
.param window = 50n
.param chf_code = 6             $ nominal
.csparam t_rise = {t_rise}
.csparam t_fall = {t_fall}
.csparam t_end = {t_end}
.csparam t_after = {t_after}
.csparam window = {window}

* KLU solves the matrix of this transient-only deck about 10 to 30 % faster than the
* default sparse solver, with the same figures. Decks with .noise keep the default.
.option klu

.include ../cells/rxcore.spice
.include channel.spice

* SUPPLIES AND REFERENCE
* Each block's supply is read on its own pin of the core.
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
* 11 Mohm (fast_hot) at the pin.
iset refdiode 0 10u
xsocd refdiode refdiode ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsoco iref refdiode ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RF AND LO IDLE
rrf rfin 0 50
rlop lop 0 50
rlon lon 0 50

* CONTROL
* The core's controls are held at their awake levels, as the sequencer leaves them
* after READY, and LG is stepped by the SoC's gain control.
vhigh high 0 {vdd}
rbias high bias_en 100
rrf_en high rf_en 100
rsettle settle 0 100
vlg lgsource 0 pwl(0 0 {t_rise} 0 {t_rise + 1n} {vdd} {t_fall} {vdd} {t_fall + 1n} 0)
rlg lgsource lg 1k

xcore rfin lop lon ifip ifin ifqp ifqn chip chin chqp chqn iref chf_tune0 chf_tune1 chf_tune2 chf_tune3 bias_en rf_en settle lg
+ vddbias vddlna vddlo vddmixi vddmixq vddifi vddifq vddchf 0 rxcore

* IF LOADS
rloadi ifip ifin 10k
cloadi ifip ifin 2p
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 2p

.save i(vbias) i(vlna) i(vlo) i(vmixi) i(vmixq) i(vifi) i(vifq) i(vchf)
.save v(xcore.vb) v(xcore.vct) v(xcore.vlo) v(xcore.vcm)
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(lg)

.control
set num_threads=1
set blocks = ( bias lna lo mixi mixq ifi ifq chf )
set nodes = ( vb vct vlo vcm )
set outputs = ( ifip ifin ifqp ifqn )
set pairs = ( ifi ifq )

tran 1n $&t_end 0 5n

* COMPARISONS
* Each state is checked 1 us after LG changes against its own end, just before the next
* change. The last state is also compared with the first, which is the same mode, so
* that a core that lands in another state after the round trip fails.
set comparisons = ( rise fall back )
let rise_window = vector(4)
let rise_window[0] = t_rise + t_after - window
let rise_window[1] = t_rise + t_after
let rise_window[2] = t_fall - window
let rise_window[3] = t_fall
let fall_window = vector(4)
let fall_window[0] = t_fall + t_after - window
let fall_window[1] = t_fall + t_after
let fall_window[2] = t_end - window
let fall_window[3] = t_end
let back_window = vector(4)
let back_window[0] = t_rise - window
let back_window[1] = t_rise
let back_window[2] = t_end - window
let back_window[3] = t_end
.endc

.include settling.spice

.control
if settling_failed eq 0
  print bias_error_pct if_error_mv
else
  echo "gainstep: a measurement failed"
end
.endc
.end
