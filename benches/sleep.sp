Weyquad power-down: awake with CLK running, then EN falls and CLK stops on the same edge

.param period = 62.5n           $ 16 MHz
.param cycles = 30              $ awake long enough for READY
.param t_off = 2u                       $ EN falls with a falling CLK edge
.param t_en = {t_off - (cycles - 0.5) * period}
.param lg = 0                   $ high gain
.param chf_code = 6             $ nominal
.param t_read = 4u                      $ 2 us after EN falls
.csparam t_read = {t_read}
.csparam t_ready = {t_off - 10n}
.csparam t_from = {t_read - 50n}

* Gear integration: with the trapezoidal rule the solver stalls on the nodes that
* float in power-down. Steps are held to 0.25 ns, or the flops can miss edges.
.option method=gear

* KLU solves the matrix of this transient-only deck about 10 to 30 % faster than the
* default sparse solver, with the same figures. Decks with .noise keep the default.
.option klu

.include ../cells/weyquad.spice
.include channel.spice

* SUPPLIES AND REFERENCE
* IREF keeps flowing from its own supply, so VDD alone is read.
vdd vdd 0 {vdd}
vref ref 0 {vdd}
* The SoC's reference is a PMOS mirror on its own supply, with 1.3 Mohm (slow_cold) to
* 11 Mohm (fast_hot) at the pin. It runs into that supply when the macro opens the pin.
iset refdiode 0 10u
xsocd refdiode refdiode ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsoco irefout refdiode ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref irefout iref 0

* RF AND LO IDLE
rrf rfin 0 50
rlop lop 0 50
rlon lon 0 50

* CONTROL
* CLK stops with its last falling edge exactly when EN falls. A second clock of
* opposite sign, started one period later, cancels it edge for edge; a pulse with a
* count of cycles instead makes ngspice fail its last time step.
vclk clksource clkstop pulse(0 {vdd} {t_en} 1n 1n {period / 2 - 1n} {period})
vclkstop clkstop 0 pulse(0 {-vdd} {t_en + cycles * period} 1n 1n {period / 2 - 1n} {period})
rclk clksource clk 100
ven ensource 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd} {t_off} {vdd} {t_off + 1n} 0)
ren ensource en 100
vrst rstsource 0 {vdd}
rrst rstsource rst_n 100
vlg lgsource 0 {lg * vdd}
rlg lgsource lg 1k

* IF LOADS
rloadi ifip ifin 10k
cloadi ifip ifin 2p
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 2p

xdut rfin lop lon ifip ifin ifqp ifqn chip chin chqp chqn iref chf_tune0 chf_tune1 chf_tune2 chf_tune3 clk rst_n en lg ready vdd 0
+ weyquad

.save i(vdd) i(viref) v(ready) v(en)

.control
tran 0.5n $&t_read 0 0.25n
meas tran ready_v find v(ready) at=$&t_ready
meas tran idd avg i(vdd) from=$&t_from to=$&t_read
let current_ua = -idd * 1e6
print ready_v current_ua

* IREF PIN
* A failed meas keeps its old value, so it starts from a marker.
let iref_a = 1e99
meas tran iref_a avg i(viref) from=$&t_from to=$&t_read
if iref_a < 1e98
  let iref_ua = iref_a * 1e6
  print iref_ua
else
  echo "iref_ua: measurement failed"
end
.endc
