* CHF_TUNE from the deck's chf_code, and the CH pins' loads. A deck that includes it
* sets chf_code (0 to 15; 6 is the nominal code) and wires chf_tune0 to chf_tune3 and
* chip, chin, chqp, chqn to the core.

* CHANNEL FILTER CODE
vtune0 tune0source 0 {vdd * (chf_code - 2 * floor(chf_code / 2))}
vtune1 tune1source 0 {vdd * (floor(chf_code / 2) - 2 * floor(chf_code / 4))}
vtune2 tune2source 0 {vdd * (floor(chf_code / 4) - 2 * floor(chf_code / 8))}
vtune3 tune3source 0 {vdd * (floor(chf_code / 8) - 2 * floor(chf_code / 16))}
rtune0 tune0source chf_tune0 1k
rtune1 tune1source chf_tune1 1k
rtune2 tune2source chf_tune2 1k
rtune3 tune3source chf_tune3 1k

* CH LOADS
rloadchi chip chin 10k
cloadchi chip chin 2p
rloadchq chqp chqn 10k
cloadchq chqp chqn 2p
