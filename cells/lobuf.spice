.subckt lobuf IN OUT VLO IBUF EN VDD VSS
* SUPPLY
xstarve vint IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=136 l=0.5 nf=8 ad=19.72 as=24.65 pd=138.3 ps=172.9  $ 34 x the bias unit, 0.27 mA
xdecouple vint VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.9 pF, 70 ohm at the LO
xfoot source EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 30 ohm, opens the inverter when EN is low

* INVERTER
* The PMOS gate takes its DC from IBUF, not from the drain. An inverter biased at its own trip point
* needs about 1.9 V at slow_cold, against the 1.45 V left under the starving device.
xmn drain gaten source VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ drain DC 0.78 V at typical
xmp drain gatep vint vint sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ puts vint 0.25 V under VDD

* INPUT COUPLING AND FEEDBACK
xcin gaten IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.21 pF, with xcfeedback sets the gain
xcfeedback gaten drain sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95  $ 19 fF, gain held between the gate-amplitude and crossing-slope limits at the crossings
xcshift gatep gaten sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.3 pF, about 5 x the PMOS gate
xrbias drain gaten VSS sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20 kohm, self-bias of the NMOS gate
xrgatep IBUF gatep VSS sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20 kohm

* OUTPUT COUPLING
xcout OUT drain sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 0.66 pF, 17 x the two switch gates, to keep the drain swing small
xrlo VLO OUT VSS sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20 kohm

* PARASITICS
cbp_in IN VSS 4f  $ bottom plate of xcin
cbp_drain drain VSS 14f  $ bottom plates of xcfeedback and xcout
cbp_gaten gaten VSS 6f  $ bottom plate of xcshift
cw_drain drain VSS 3f  $ wire estimate
.ends
