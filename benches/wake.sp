Weyquad wake-up from power-down, LO static or started at EN's rise

.param period = 62.5n           $ 16 MHz
.param t_en = 2u                $ asleep before EN rises
.param t_check = {t_en + 1.5u}
.param t_end = {t_en + 12u}     $ ten coupling time constants after the check
.param final_window = 62.5n       $ one clock period
* The LO is static unless lo_emf is set: each leg's peak EMF, started at EN's rise.
.param lo_emf = 0
.param flo = 1.216e9
.param chf_code = 6             $ nominal
* A running LO needs short steps. At 20 ps the step collapsed on a clock edge near 1 us,
* with trapezoidal and with Gear integration alike. 25 ps gives 33 to an LO period.
.param max_step = {lo_emf > 0 ? 25p : 0.25n}
.csparam t_check = {t_check}
.csparam t_end = {t_end}
.csparam t_check_from = {t_check - period}
.csparam final_window = {final_window}
.csparam lo_running = {lo_emf > 0 ? 1 : 0}
.csparam max_step = {max_step}
.csparam t_en = {t_en}
.csparam supply_v = {vdd}
.csparam t_record_from = {t_en - 0.25u}
.csparam t_record_to = {min(t_en + 5u, t_end)}

* KLU solves the matrix of this transient-only deck about 10 to 30 % faster than the
* default sparse solver, with the same figures. Decks with .noise keep the default.
.option klu

.include ../cells/rxcore.spice
.include ../build/seq.spice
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
vdig vdddig 0 {vdd}
vref ref 0 {vdd}
* The SoC's reference is a PMOS mirror on its own supply, with 1.3 Mohm (slow_cold) to
* 11 Mohm (fast_hot) at the pin. It runs into that supply when the macro opens the pin.
iset refdiode 0 10u
xsocd refdiode refdiode ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsoco iref refdiode ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RF IDLE, LO STATIC OR STARTED AT EN'S RISE
rrf rfin 0 50
vlop lopsource 0 sin(0 {lo_emf} {flo} {t_en} 0 0)
rlop lopsource lop 50
vlon lonsource 0 sin(0 {lo_emf} {flo} {t_en} 0 180)
rlon lonsource lon 50

* CONTROL
vclk clksource 0 pulse(0 {vdd} {t_en} 1n 1n {period / 2 - 1n} {period})
rclk clksource clk 100
ven ensource 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
ren ensource en 100
vrst rstsource 0 {vdd}
rrst rstsource rst_n 100

* SEQUENCER TO CORE
* The links are 1 ohm for the wake-up. For the enabled operating point they are
* opened and the core's controls are tied to their final levels instead.
xseq clk rst_n en seq_bias_en seq_rf_en seq_settle ready vdddig 0 seq
rlink_bias seq_bias_en bias_en 1
rlink_rf seq_rf_en rf_en 1
rlink_settle seq_settle settle 1
vhigh high 0 {vdd}
rtie_bias bias_en high 1e12
rtie_rf rf_en high 1e12
rtie_settle settle 0 1e12

vlg lgsource 0 0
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
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(chip) v(chin) v(chqp) v(chqn) v(ready) v(settle) i(vdig)

.control
set blocks = ( bias lna lo mixi mixq ifi ifq chf )
set nodes = ( vb vct vlo vcm )
set outputs = ( ifip ifin ifqp ifqn )
set pairs = ( ifi ifq )
set channels = ( chip chin chqp chqn )
set channel_pairs = ( chi chq )

* ENABLED OPERATING POINT
* A core that wakes into another stable state agrees with itself at 1.5 us and at
* the end, so the end is also compared with the operating point that the receiver
* benches start from, on the same sample. It is taken first: ngspice carries
* inductor state from a transient into a later operating point.
alter rlink_bias = 1e12
alter rlink_rf = 1e12
alter rlink_settle = 1e12
alter rtie_bias = 1
alter rtie_rf = 1
alter rtie_settle = 1
op
foreach block $blocks
  let start_{$block} = i(v{$block})
end
foreach node $nodes
  let start_{$node} = v(xcore.{$node})
end
foreach output $outputs
  let start_{$output} = v({$output})
end
foreach output $channels
  let start_{$output} = v({$output})
end
reset

* WAKE-UP
* Steps are held to 0.25 ns while the clock runs. At 1 ns and at 0.5 ns the
* sequencer's flops missed edges on some mismatch samples.
tran 1n $&t_end 0 $&max_step

* Each value is averaged over the clock period that ends at its instant and compared
* with its value at the end of the run.
set comparisons = ( wake )
let wake_window = vector(4)
let wake_window[0] = t_check_from
let wake_window[1] = t_check
let wake_window[2] = t_end - final_window
let wake_window[3] = t_end
.endc

.include settling.spice

.control
* The end is also compared with the enabled operating point, which holds the LO
* static, so this comparison is left out when the LO runs.
if lo_running eq 0
  foreach block $blocks
    let start_{$block}_pct = abs(op1.start_{$block} / wake_{$block}_final - 1) * 100
    print start_{$block}_pct
    let value = start_{$block}_pct
    if value gt bias_error_pct
      let bias_error_pct = value
    end
  end
  foreach node $nodes
    let start_{$node}_pct = abs(op1.start_{$node} / wake_{$node}_final - 1) * 100
    print start_{$node}_pct
    let value = start_{$node}_pct
    if value gt bias_error_pct
      let bias_error_pct = value
    end
  end
  foreach output $outputs
    let start_{$output}_mv = abs(op1.start_{$output} - wake_{$output}_final) * 1e3
    print start_{$output}_mv
    let value = start_{$output}_mv
    if value gt if_error_mv
      let if_error_mv = value
    end
  end
  foreach output $channels
    let start_{$output}_mv = abs(op1.start_{$output} - wake_{$output}_final) * 1e3
    print start_{$output}_mv
    let value = start_{$output}_mv
    if value gt ch_error_mv
      let ch_error_mv = value
    end
  end
end
meas tran ready_check find v(ready) at=$&t_check
meas tran ready_end find v(ready) at=$&t_end
if settling_failed eq 0
  print bias_error_pct if_error_mv ch_error_mv
else
  echo "wake: a measurement failed"
end

* RECORD
* The IF outputs and the supply current from 0.25 us before EN to 5 us after it, for
* the datasheet. linearize puts them on the 1 ns print step of the tran line, and the
* cut keeps the record near 0.6 MB.
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) i(vbias) i(vlna) i(vlo) i(vmixi) i(vmixq) i(vifi) i(vifq) i(vchf) i(vdig) v(settle) v(ready)
let first = floor(t_record_from / 1n + 0.5)
let last = floor(t_record_to / 1n + 0.5)
let if_i_all = v(ifip) - v(ifin)
let if_q_all = v(ifqp) - v(ifqn)
let if_cm_all = (v(ifip) + v(ifin) + v(ifqp) + v(ifqn)) / 4
let supply_all = -(i(vbias) + i(vlna) + i(vlo) + i(vmixi) + i(vmixq) + i(vifi) + i(vifq) + i(vchf) + i(vdig))
let record_time = time[first,last]
let if_i = if_i_all[first,last]
let if_q = if_q_all[first,last]
let if_cm = if_cm_all[first,last]
let supply = supply_all[first,last]
let settle_all = v(settle)
let ready_all = v(ready)
let settle_v = settle_all[first,last]
let ready_v = ready_all[first,last]
setscale record_time
set wr_singlescale
wrdata wake.txt if_i if_q if_cm supply settle_v ready_v
echo "en $&t_en vdd $&supply_v" > wake.meta
.endc
