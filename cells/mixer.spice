.subckt mixer RFP RFN LO0 LO90 LO180 LO270 IFP IFN VCM VBP EN VDD VSS

* RF TRANSCONDUCTORS
xgmp S1 RFP VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; shared size, 0.30 mA static and 0.36 mA with the LO running
xgmn S2 RFN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; shared size

* SWITCHING QUADS
* Top-LO core of "A 2.4-GHz Low-Flicker-Noise CMOS Sub-Harmonic Receiver", Section II-B and Appendix B,
* with NMOS switches. Each source node sends its 0 and 180 degree switches to one output and its 90 and
* 270 degree switches to the other, so the 2LO ripple cancels on the node and each output flips at 2LO.
xsw1_0 IFP LO0 S1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; shared switch size
xsw1_90 IFN LO90 S1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; shared switch size
xsw1_180 IFP LO180 S1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; shared switch size
xsw1_270 IFN LO270 S1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; shared switch size
xsw2_0 IFN LO0 S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; shared switch size
xsw2_90 IFP LO90 S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; shared switch size
xsw2_180 IFN LO180 S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; shared switch size
xsw2_270 IFP LO270 S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; shared switch size

* LOADS
xldp IFP PG VDD VDD sky130_fd_pr__pfet_01v8 w=350 l=2 nf=10 ad=50.75 as=60.9 pd=352.9 ps=423.5 ; L = 2 um for a low flicker corner
xldn IFN PG VDD VDD sky130_fd_pr__pfet_01v8 w=350 l=2 nf=10 ad=50.75 as=60.9 pd=352.9 ps=423.5
xldd PG PG PD VDD sky130_fd_pr__pfet_01v8 w=14.5 l=2 ad=4.205 as=4.205 pd=29.58 ps=29.58 ; 1:24 with each load, so a small sink covers the running gm current
xldo PD ENB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; opens the diode in sleep, L = 0.5 um for low leakage
xlds PG NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; fixed sink, 25 uA
xcpg PG VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60 ; holds the slow path below the fast one
* PG is held at VSS in sleep with the diode opened, because the diode then lifts it to its bias in
* about 0.1 us at wake, where the sink alone would need 0.7 us to pull it down from the rail.
xpgo PG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS FROM VBP
xnbp NB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xnbd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for matching
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COMMON-MODE FEEDBACK
* Two paths share the sense pair. The fast path sinks current straight from the outputs. The slow path
* steers current out of the load diode, because the gm current rises by up to 50 % from a static to a
* running LO (ff, -40 C, where the gm pair's DIBL is strongest), which no bleed current of sensible
* size can absorb.
xrsp IFP CM VSS sky130_fd_pr__res_high_po w=1.41 l=11.8 ; 3.0 kohm, sets the output resistance for the settle time constant
xrsn IFN CM VSS sky130_fd_pr__res_high_po w=1.41 l=11.8
vprobe CM CMG 0 ; zero-volt loop probe for the loops testbench
xcmp IFP CMG TM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA
xcmn IFN CMG TM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA
xcmr VDD VCM TM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmq Q VCM TM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The tail is twice what the fast path needs, so that xcmq can pull Q far enough to shut the injector
* when the sense pair is cut off. With 40 uA the injector kept 9 uA at ff, -40 C and the outputs fell
* to 0.5 V. xqp returns half of xcmq's resting current, so Q rests where it did before.
xcmt TM NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 80 uA
xqon QT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long against leakage in sleep
xrq QT Q VSS sky130_fd_pr__res_high_po w=0.69 l=31 ; 15 kohm
xqp Q VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, half of xcmq at rest
xqo Q ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; injector off in sleep
xinj VDD Q QI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; steers up to half of the sink current past the diode
xrinj QI PG VSS sky130_fd_pr__res_high_po w=0.69 l=30 ; 15 kohm

* WIRE ESTIMATES
cws1 S1 VSS 15f ; wire estimate
cws2 S2 VSS 15f ; wire estimate
cwop IFP VSS 30f ; wire estimate
cwon IFN VSS 30f ; wire estimate
cwpg PG VSS 20f ; wire estimate
.ends
