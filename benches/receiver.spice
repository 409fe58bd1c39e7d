* The receiver core in its bench: supplies, sources through their own impedances, IF and CH loads.
* A deck that includes it sets frf, flo, rf_emf, lo_emf, t_settle, lg and chf_code first.

* KLU solves the matrix of this transient-only deck about 10 to 30 % faster than the
* default sparse solver, with the same figures. Decks with .noise keep the default.
.option klu

.include ../cells/rxcore.spice
.include channel.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref iref 10u

* RF AND LO SOURCES
vrf rfsource 0 sin(0 {rf_emf} {frf})
rrf rfsource rfin 50
vlop lopsource 0 sin(0 {lo_emf} {flo})
vlon lonsource 0 sin(0 {lo_emf} {flo} 0 0 180)
rlop lopsource lop 50
rlon lonsource lon 50

* CONTROL
* SETTLE is held closed at the start so that the coupling capacitors take the
* DC step of the LO starting.
ven en 0 {vdd}
vsettle settlesource 0 pwl(0 {vdd} {t_settle} {vdd} {t_settle + 1n} 0)
rsettle settlesource settle 1k
vlg lgsource 0 {lg * vdd}
rlg lgsource lg 1k

* IF LOADS
rloadi ifip ifin 10k
cloadi ifip ifin 2p
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 2p

xdut rfin lop lon ifip ifin ifqp ifqn chip chin chqp chqn iref chf_tune0 chf_tune1 chf_tune2 chf_tune3 en en settle lg
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 rxcore
