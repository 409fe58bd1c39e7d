.subckt bias IREF EN VB VCT VLO VCM IBUF VBP VDD VSS vbw=2.4 vbl=0.15 vbua=30

* ENABLE
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE INPUT
* The pin is opened in sleep, not shunted, so that an SoC whose source stays on feeds
* nothing into the sleeping macro. The switch sits in the diode's gate-drain link, not
* in the 10 uA path, because a series gate at the diode's 0.75 V is near cut-off at
* slow_cold. In sleep the mirror gates are held at VSS, so the diode is off and no
* mirror can float on.
xref IREF RD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA from the SoC, long for matching
xrefn IREF EN RD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with xrefp 6 kohm at tt, 37 kohm at slow_cold
xrefp IREF ENB RD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo RD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the mirrors off in sleep
xsvbp VBP RD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsibf IBUF RD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspm PM RD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS UNITS
xvbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared unit, 10 uA
xibf IBUF IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared unit, 10 uA
xpm PM PM VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; master for the replicas
xvbpu VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibfu IBUF EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmu PM EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF against IF kickback
xcibf IBUF VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF against LO kickback

* LNA BIAS
xpvb VB PM VDD VDD sky130_fd_pr__pfet_01v8 w={0.4*vbua} l=0.5 ad={0.116*vbua} as={0.116*vbua} pd={0.8*vbua+0.58} ps={0.8*vbua+0.58} ; vbua uA
xvb VB VB VSS VSS sky130_fd_pr__nfet_01v8 w={vbw} l={vbl} ad={0.29*vbw} as={0.29*vbw} pd={2*vbw+0.58} ps={2*vbw+0.58} ; LNA input device over 100
xvbo VB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvb VB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF

* GM REPLICA
xpct VCT PM VDD VDD sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=8 ad=4.176 as=5.22 pd=31.12 ps=38.9 ; 72 uA
* The replica's drain sits under a switch replica, so that it works at the gm device's own Vds.
xcts VCT VLO SC VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; a whole switch at its own density
xct SC VCT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; two fingers of the gm device, so 0.29 mA each
xcto VCT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvct VCT VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF

* SWITCH REPLICA
* The resistor puts the replica's source where the switch sources sit, about 0.45 V above VSS.
xplo VLO PM VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 40 uA
xlo VLO VLO SR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; two switch fingers at the switch's own density
xrlo SR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=23.5 ; 11 kohm
xloo VLO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvlo VLO VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF

* COMMON-MODE REFERENCE
* Three units below and one above put VCM at 0.75 VDD, where the PMOS SETTLE switches conduct at slow_cold.
xcmu D1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; long against leakage in sleep
xr1 D1 VCM VSS sky130_fd_pr__res_high_po w=0.69 l=60 ; 28.8 kohm units
xr2 VCM D2 VSS sky130_fd_pr__res_high_po w=0.69 l=60
xr3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.69 l=60
xr4 D3 D4 VSS sky130_fd_pr__res_high_po w=0.69 l=60
xcmd D4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmo VCM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps the CMFB pairs off in sleep
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF

* MIM BOTTOM PLATES
cbpd VDD VSS 32f ; MIM bottom plate estimate, VBP and IBUF decoupling
.ends
