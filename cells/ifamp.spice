.subckt ifamp INP INN OUTP OUTN SETTLE VCM VBP EN VDD VSS

* INPUT COUPLING
xccp AP INP sky130_fd_pr__cap_mim_m3_1 w=98.5 l=98.5 ; about 19 pF, corner at 0.26 MHz with Rin
xccn AN INN sky130_fd_pr__cap_mim_m3_1 w=98.5 l=98.5
* Cc is shorted in sleep, so that it wakes holding no common-mode charge, which would otherwise leak
* away through Rin and Rf with a 2 us time constant.
xcsp INP EN AP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsn INN EN AN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbpp INP VSS 0.388p ; MIM bottom plate estimate
cbpn INN VSS 0.388p ; MIM bottom plate estimate
xrip AP XP VSS sky130_fd_pr__res_high_po w=0.69 l=60.5 ; 29 kohm, about 10 times the mixer output resistance
xrin AN XN VSS sky130_fd_pr__res_high_po w=0.69 l=60.5
xrfp XP OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=164.5 ; 78 kohm
xrfn XN OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=164.5

* SETTLE SWITCHES
* The PMOS halves do the work, because the common mode sits at 0.75 VDD, where an NMOS switch is
* nearly off at slow_cold.
xsip AP SB XP VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; in series with the mixer output while settling
xsin AN SB XN VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsipn AP SETTLE XP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinn AN SETTLE XN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfp XP SB OUTN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsfn XN SB OUTP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsfpn XP SETTLE OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfnn XN SETTLE OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp SB SETTLE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn SB SETTLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA
* One stage with fixed loads. The 5 kohm half-load sets the only slow pole, and the stage has no
* internal node that can hold it in a wrong state at power-up.
vprobep XP GP 0 ; zero-volt loop probe for the loops testbench
vproben XN GN 0 ; zero-volt loop probe for the loops testbench
xinp OUTN GP T VSS sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; 0.3 mA each, about 5 mS
xinn OUTP GN T VSS sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xtail T NB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=1 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3 ; 0.6 mA, L = 1 um so that the input common mode hardly moves it
xldp OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=132 l=0.5 nf=33 ad=19.72 as=19.72 pd=145.9 ps=145.9 ; 33 units of the VBP diode, 25 uA above the pair
xldn OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=132 l=0.5 nf=33 ad=19.72 as=19.72 pd=145.9 ps=145.9

* COMMON-MODE FEEDBACK
xrcp OUTP CM VSS sky130_fd_pr__res_high_po w=0.69 l=84 ; 40 kohm, light next to the 10 kohm load
xrcn OUTN CM VSS sky130_fd_pr__res_high_po w=0.69 l=84
vprobec CM CMG 0 ; zero-volt loop probe for the loops testbench
xcmp OUTP CMG TC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 25 uA, sinks straight from the output
xcmn OUTN CMG TC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmr VDD VCM TC VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcmt TC NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; 100 uA

* BIAS
xnbp NB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 20 uA
xnbd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbo NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tails off in sleep
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE ESTIMATES
cwxp XP VSS 10f ; wire estimate
cwxn XN VSS 10f ; wire estimate
cwoutp OUTP VSS 30f ; wire estimate
cwoutn OUTN VSS 30f ; wire estimate
.ends
