Weyquad receiver to the CH outputs, a wanted tone at the channel IF and an image tone

.param frf = 2.44e9            $ the wanted channel
.param fch = 2e6               $ wanted IF, IFI leading IFQ
.param fimage = 2.5e6          $ image IF, the image tone at 2 LO - fimage
.param flo = {(frf - fch) / 2}
.param rf_emf = 2e-3           $ -50 dBm available from 50 ohm
.param image_emf = 2e-3
.param lo_emf = 1.12           $ 8 dBm available in total from the two legs
.param lg = 0                  $ high gain
.param chf_code = 6
.param t_settle = 0.15u
.param t_start = 1.25u         $ five of the filter's slowest time constants after SETTLE opens
.param t_stop = 3.25u          $ 2 us: whole periods of both IFs, the LO and both RF tones at 2.44 GHz
.csparam fch = {fch}
.csparam fimage = {fimage}
.csparam rf_emf = {rf_emf}
.csparam image_emf = {image_emf}
.csparam t_start = {t_start}
.csparam t_save = {t_start - 1n}
.csparam t_stop = {t_stop}

.include ../cells/rxcore.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref iref 10u

* RF AND LO SOURCES
* The two tones are in series behind one 50 ohm source resistance.
vrf rfmid 0 sin(0 {rf_emf} {frf})
vimage rfsource rfmid sin(0 {image_emf} {2 * flo - fimage})
rrf rfsource rfin 50
vlop lopsource 0 sin(0 {lo_emf} {flo})
vlon lonsource 0 sin(0 {lo_emf} {flo} 0 0 180)
rlop lopsource lop 50
rlon lonsource lon 50

* CONTROL
ven en 0 {vdd}
vsettle settlesource 0 pwl(0 {vdd} {t_settle} {vdd} {t_settle + 1n} 0)
rsettle settlesource settle 1k
vlg lgsource 0 {lg * vdd}
rlg lgsource lg 1k

* CHF_TUNE, THE DIE'S CODE
vtune0 tune0s 0 {vdd * (floor(chf_code) - 2 * floor(chf_code / 2))}
vtune1 tune1s 0 {vdd * (floor(chf_code / 2) - 2 * floor(chf_code / 4))}
vtune2 tune2s 0 {vdd * (floor(chf_code / 4) - 2 * floor(chf_code / 8))}
vtune3 tune3s 0 {vdd * (floor(chf_code / 8) - 2 * floor(chf_code / 16))}
rtune0 tune0s tune0 1k
rtune1 tune1s tune1 1k
rtune2 tune2s tune2 1k
rtune3 tune3s tune3 1k

* IF AND CH LOADS
rloadi ifip ifin 10k
cloadi ifip ifin 2p
rloadq ifqp ifqn 10k
cloadq ifqp ifqn 2p
rloadchi chip chin 10k
cloadchi chip chin 2p
rloadchq chqp chqn 10k
cloadchq chqp chqn 2p

xdut rfin lop lon ifip ifin ifqp ifqn chip chin chqp chqn iref tune0 tune1 tune2 tune3 en en settle lg
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 rxcore

.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(chip) v(chin) v(chqp) v(chqn)

.control
set num_threads=1
tran 5p $&t_stop $&t_save 10p
wrdata ch.txt v(chip)-v(chin) v(chqp)-v(chqn) v(ifip)-v(ifin) v(ifqp)-v(ifqn)
echo "fch $&fch fimage $&fimage emf $&rf_emf image_emf $&image_emf start $&t_start stop $&t_stop" > ch.meta
.endc
