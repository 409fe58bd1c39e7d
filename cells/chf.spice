.subckt chf IIP IIN IQP IQN CHIP CHIN CHQP CHQN TUNE0 TUNE1 TUNE2 TUNE3 VCM VBP EN VDD VSS
* Leapfrog of the doubly terminated third-order Butterworth ladder, shifted to +2 MHz by
* cross-coupling I and Q. x1 and x2 are scaled down by 1.8 and 1.35 from the prototype, so
* that they swing under 0.32 V a side at 1.1 V peak differential out, where VCM leaves 0.4 V
* to VDD at 1.62 V. Integrator 2 is scaled down and integrator 3 up in impedance by 2. Every
* resistor is 1.5 % below its ideal value, so that code 6 centres the passband at tt with the
* OTAs' delay included.

* BIAS AND REFERENCES
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbp NB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xnbd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbo NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tails off in sleep
* REF is VDD/6, the point to which each OTA divides its output common mode.
xrt1 VDD D1 VSS sky130_fd_pr__res_high_po w=0.69 l=208 ; 100 kohm units, 3 uA
xrt2 D1 D2 VSS sky130_fd_pr__res_high_po w=0.69 l=208
xrt3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.69 l=208
xrt4 D3 D4 VSS sky130_fd_pr__res_high_po w=0.69 l=208
xrt5 D4 REF VSS sky130_fd_pr__res_high_po w=0.69 l=208
xrt6 REF D6 VSS sky130_fd_pr__res_high_po w=0.69 l=208
xrto D6 EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcref REF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF
xlifto LIFT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; L = 0.5 um, as 0.15 um leaks 6 nA/um at fast_hot

* TUNING BITS
* The bank switches are PMOS on the virtual grounds, which sit near VCM, where an NMOS gate
* from VDD has under 0.45 V of drive at 1.62 V. TBn low closes the bit's switches.
xtbp0 TB0 TUNE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long against leakage with TUNE high in sleep
xtbn0 TB0 TUNE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtbp1 TB1 TUNE1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn1 TB1 TUNE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtbp2 TB2 TUNE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn2 TB2 TUNE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtbp3 TB3 TUNE3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn3 TB3 TUNE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* I INTEGRATOR 1
xrinip IIP g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=30.25 ; 14.8 kohm, sized for noise
xrinin IIN g1in VSS sky130_fd_pr__res_high_po w=0.69 l=30.25
xrd1ip x1in g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=16.31 ; 8.21 kohm
xrd1in x1ip g1in VSS sky130_fd_pr__res_high_po w=0.69 l=16.31
xr21ip x2in g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=22.12 ; 10.9 kohm
xr21in x2ip g1in VSS sky130_fd_pr__res_high_po w=0.69 l=22.12
xrx1ip x1qn g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=11.08 ; 5.75 kohm, 1/(2 pi 2 MHz C1)
xrx1in x1qp g1in VSS sky130_fd_pr__res_high_po w=0.69 l=11.08
xota1i g1ip g1in x1ip x1in REF NB VBP EN ENB VDD VSS chfota tail=6 win=80 snk=1.5 wsrc=16 wout=14 wx=1.36 wn=16 wd=6.4 wf=6.6 rdn=57 cc=20 rz=6 wcas=8 ccm=15 rcr=2000
xlead1ip x1in c1ip VSS sky130_fd_pr__res_high_po w=5.73 l=3.13 ; 250 ohm, phase lead of 1/(2 pi 56 MHz) against the OTA's delay
xcf1ip g1ip c1ip sky130_fd_pr__cap_mim_m3_1 w=73.12 l=73.12 ; 10.74 pF of 13.64 pF at code 6
xcb1ip0u0 b1ip0 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61 ; 497 fF unit
xsw1ip0 b1ip0 TB0 g1ip VDD sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 ; 935 ohm at slow_cold against 1068 ohm
xcb1ip1u0 b1ip1 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip1u1 b1ip1 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1ip1 b1ip1 TB1 g1ip VDD sky130_fd_pr__pfet_01v8 w=33 l=0.15 ad=9.57 as=9.57 pd=66.58 ps=66.58 ; 468 ohm at slow_cold against 534 ohm
xcb1ip2u0 b1ip2 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip2u1 b1ip2 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip2u2 b1ip2 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip2u3 b1ip2 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1ip2 b1ip2 TB2 g1ip VDD sky130_fd_pr__pfet_01v8 w=66 l=0.15 ad=19.14 as=19.14 pd=132.6 ps=132.6 ; 234 ohm at slow_cold against 267 ohm
xcb1ip3u0 b1ip3 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip3u1 b1ip3 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip3u2 b1ip3 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip3u3 b1ip3 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip3u4 b1ip3 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip3u5 b1ip3 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip3u6 b1ip3 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1ip3u7 b1ip3 c1ip sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1ip3 b1ip3 TB3 g1ip VDD sky130_fd_pr__pfet_01v8 w=132 l=0.15 ad=38.28 as=38.28 pd=264.6 ps=264.6 ; 117 ohm at slow_cold against 134 ohm
cbp1ip c1ip VSS 364f ; MIM bottom plate estimate
xlead1in x1ip c1in VSS sky130_fd_pr__res_high_po w=5.73 l=3.13
xcf1in g1in c1in sky130_fd_pr__cap_mim_m3_1 w=73.12 l=73.12
xcb1in0u0 b1in0 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1in0 b1in0 TB0 g1in VDD sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58
xcb1in1u0 b1in1 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in1u1 b1in1 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1in1 b1in1 TB1 g1in VDD sky130_fd_pr__pfet_01v8 w=33 l=0.15 ad=9.57 as=9.57 pd=66.58 ps=66.58
xcb1in2u0 b1in2 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in2u1 b1in2 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in2u2 b1in2 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in2u3 b1in2 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1in2 b1in2 TB2 g1in VDD sky130_fd_pr__pfet_01v8 w=66 l=0.15 ad=19.14 as=19.14 pd=132.6 ps=132.6
xcb1in3u0 b1in3 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in3u1 b1in3 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in3u2 b1in3 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in3u3 b1in3 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in3u4 b1in3 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in3u5 b1in3 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in3u6 b1in3 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1in3u7 b1in3 c1in sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1in3 b1in3 TB3 g1in VDD sky130_fd_pr__pfet_01v8 w=132 l=0.15 ad=38.28 as=38.28 pd=264.6 ps=264.6
cbp1in c1in VSS 364f
cwg1ip g1ip VSS 10f ; wire estimate
cwg1in g1in VSS 10f
cwx1ip x1ip VSS 10f ; wire estimate
cwx1in x1in VSS 10f

* I INTEGRATOR 2
xr12ip x1ip g2ip VSS sky130_fd_pr__res_high_po w=0.69 l=34.18 ; 16.6 kohm
xr12in x1in g2in VSS sky130_fd_pr__res_high_po w=0.69 l=34.18
xr32ip CHIN g2ip VSS sky130_fd_pr__res_high_po w=0.69 l=125.93 ; 59.8 kohm
xr32in CHIP g2in VSS sky130_fd_pr__res_high_po w=0.69 l=125.93
xrx2ip x2qn g2ip VSS sky130_fd_pr__res_high_po w=0.69 l=15.35 ; 7.76 kohm
xrx2in x2qp g2in VSS sky130_fd_pr__res_high_po w=0.69 l=15.35
xota2i g2ip g2in x2ip x2in REF NB VBP EN ENB VDD VSS chfota tail=5 win=40 snk=1 wsrc=12.6 wout=11 wx=1.1 wn=10 wd=4.5 wf=2.4 rdn=57 cc=17 rz=6 wcas=6 ccm=15 rcr=2000
xlead2ip x2in c2ip VSS sky130_fd_pr__res_high_po w=5.73 l=3.66 ; 280 ohm, phase lead of 1/(2 pi 56 MHz) against the OTA's delay
xcf2ip g2ip c2ip sky130_fd_pr__cap_mim_m3_1 w=62.91 l=62.91 ; 7.95 pF of 10.11 pF at code 6
xcb2ip0u0 b2ip0 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41 ; 368 fF unit
xsw2ip0 b2ip0 TB0 g2ip VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 1331 ohm at slow_cold against 1442 ohm
xcb2ip1u0 b2ip1 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip1u1 b2ip1 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2ip1 b2ip1 TB1 g2ip VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 666 ohm at slow_cold against 721 ohm
xcb2ip2u0 b2ip2 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip2u1 b2ip2 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip2u2 b2ip2 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip2u3 b2ip2 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2ip2 b2ip2 TB2 g2ip VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; 333 ohm at slow_cold against 361 ohm
xcb2ip3u0 b2ip3 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u1 b2ip3 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u2 b2ip3 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u3 b2ip3 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u4 b2ip3 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u5 b2ip3 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u6 b2ip3 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u7 b2ip3 c2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2ip3 b2ip3 TB3 g2ip VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6 ; 166 ohm at slow_cold against 180 ohm
cbp2ip c2ip VSS 269f ; MIM bottom plate estimate
xlead2in x2ip c2in VSS sky130_fd_pr__res_high_po w=5.73 l=3.66
xcf2in g2in c2in sky130_fd_pr__cap_mim_m3_1 w=62.91 l=62.91
xcb2in0u0 b2in0 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2in0 b2in0 TB0 g2in VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb2in1u0 b2in1 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in1u1 b2in1 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2in1 b2in1 TB1 g2in VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb2in2u0 b2in2 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in2u1 b2in2 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in2u2 b2in2 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in2u3 b2in2 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2in2 b2in2 TB2 g2in VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb2in3u0 b2in3 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u1 b2in3 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u2 b2in3 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u3 b2in3 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u4 b2in3 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u5 b2in3 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u6 b2in3 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u7 b2in3 c2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2in3 b2in3 TB3 g2in VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp2in c2in VSS 269f
cwg2ip g2ip VSS 10f ; wire estimate
cwg2in g2in VSS 10f
cwx2ip x2ip VSS 10f ; wire estimate
cwx2in x2in VSS 10f

* I INTEGRATOR 3
xr23ip x2ip g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=45.36 ; 21.9 kohm
xr23in x2in g3in VSS sky130_fd_pr__res_high_po w=0.69 l=45.36
xrd3ip CHIN g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=124.36 ; 59.1 kohm
xrd3in CHIP g3in VSS sky130_fd_pr__res_high_po w=0.69 l=124.36
xrx3ip CHQN g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=86.72 ; 41.4 kohm
xrx3in CHQP g3in VSS sky130_fd_pr__res_high_po w=0.69 l=86.72
* The CH outputs sit at VDD/2 and would pull this virtual ground to 0.61 VDD, where the
* PMOS bank switches hardly conduct at slow_cold. A resistor to VDD equal to rd3 and rx3
* in parallel lifts it back to VCM and carries no signal.
xliftip LIFT g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=50.55 ; 24.3 kohm
xliftin LIFT g3in VSS sky130_fd_pr__res_high_po w=0.69 l=50.55
xota3i g3ip g3in CHIP CHIN REF NB VBP EN ENB VDD VSS chfota tail=4 win=40 snk=1.5 wsrc=12.5 wout=28.6 wx=2.6 wn=40 wd=13.3 wf=27 rdn=100 cc=18 rz=6 wcas=8 ccm=48 rcr=84
xlead3ip CHIN c3ip VSS sky130_fd_pr__res_high_po w=1.41 l=4.88 ; 1400 ohm, phase lead of 1/(2 pi 56 MHz) against the OTA's delay
xcf3ip g3ip c3ip sky130_fd_pr__cap_mim_m3_1 w=27.16 l=27.16 ; 1.49 pF of 1.89 pF at code 6
xcb3ip0u0 b3ip0 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72 ; 69 fF unit
xsw3ip0 b3ip0 TB0 g3ip VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 5941 ohm at slow_cold against 7691 ohm
xcb3ip1u0 b3ip1 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip1u1 b3ip1 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3ip1 b3ip1 TB1 g3ip VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2970 ohm at slow_cold against 3846 ohm
xcb3ip2u0 b3ip2 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip2u1 b3ip2 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip2u2 b3ip2 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip2u3 b3ip2 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3ip2 b3ip2 TB2 g3ip VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1485 ohm at slow_cold against 1923 ohm
xcb3ip3u0 b3ip3 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u1 b3ip3 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u2 b3ip3 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u3 b3ip3 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u4 b3ip3 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u5 b3ip3 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u6 b3ip3 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u7 b3ip3 c3ip sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3ip3 b3ip3 TB3 g3ip VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 743 ohm at slow_cold against 961 ohm
cbp3ip c3ip VSS 51f ; MIM bottom plate estimate
xlead3in CHIP c3in VSS sky130_fd_pr__res_high_po w=1.41 l=4.88
xcf3in g3in c3in sky130_fd_pr__cap_mim_m3_1 w=27.16 l=27.16
xcb3in0u0 b3in0 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3in0 b3in0 TB0 g3in VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcb3in1u0 b3in1 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in1u1 b3in1 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3in1 b3in1 TB1 g3in VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb3in2u0 b3in2 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in2u1 b3in2 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in2u2 b3in2 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in2u3 b3in2 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3in2 b3in2 TB2 g3in VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb3in3u0 b3in3 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u1 b3in3 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u2 b3in3 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u3 b3in3 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u4 b3in3 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u5 b3in3 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u6 b3in3 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u7 b3in3 c3in sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3in3 b3in3 TB3 g3in VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cbp3in c3in VSS 51f
cwg3ip g3ip VSS 10f ; wire estimate
cwg3in g3in VSS 10f

* Q INTEGRATOR 1
xrinqp IQP g1qp VSS sky130_fd_pr__res_high_po w=0.69 l=30.25
xrinqn IQN g1qn VSS sky130_fd_pr__res_high_po w=0.69 l=30.25
xrd1qp x1qn g1qp VSS sky130_fd_pr__res_high_po w=0.69 l=16.31
xrd1qn x1qp g1qn VSS sky130_fd_pr__res_high_po w=0.69 l=16.31
xr21qp x2qn g1qp VSS sky130_fd_pr__res_high_po w=0.69 l=22.12
xr21qn x2qp g1qn VSS sky130_fd_pr__res_high_po w=0.69 l=22.12
xrx1qp x1ip g1qp VSS sky130_fd_pr__res_high_po w=0.69 l=11.08
xrx1qn x1in g1qn VSS sky130_fd_pr__res_high_po w=0.69 l=11.08
xota1q g1qp g1qn x1qp x1qn REF NB VBP EN ENB VDD VSS chfota tail=6 win=80 snk=1.5 wsrc=16 wout=14 wx=1.36 wn=16 wd=6.4 wf=6.6 rdn=57 cc=20 rz=6 wcas=8 ccm=15 rcr=2000
xlead1qp x1qn c1qp VSS sky130_fd_pr__res_high_po w=5.73 l=3.13
xcf1qp g1qp c1qp sky130_fd_pr__cap_mim_m3_1 w=73.12 l=73.12
xcb1qp0u0 b1qp0 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1qp0 b1qp0 TB0 g1qp VDD sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58
xcb1qp1u0 b1qp1 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp1u1 b1qp1 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1qp1 b1qp1 TB1 g1qp VDD sky130_fd_pr__pfet_01v8 w=33 l=0.15 ad=9.57 as=9.57 pd=66.58 ps=66.58
xcb1qp2u0 b1qp2 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp2u1 b1qp2 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp2u2 b1qp2 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp2u3 b1qp2 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1qp2 b1qp2 TB2 g1qp VDD sky130_fd_pr__pfet_01v8 w=66 l=0.15 ad=19.14 as=19.14 pd=132.6 ps=132.6
xcb1qp3u0 b1qp3 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp3u1 b1qp3 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp3u2 b1qp3 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp3u3 b1qp3 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp3u4 b1qp3 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp3u5 b1qp3 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp3u6 b1qp3 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qp3u7 b1qp3 c1qp sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1qp3 b1qp3 TB3 g1qp VDD sky130_fd_pr__pfet_01v8 w=132 l=0.15 ad=38.28 as=38.28 pd=264.6 ps=264.6
cbp1qp c1qp VSS 364f
xlead1qn x1qp c1qn VSS sky130_fd_pr__res_high_po w=5.73 l=3.13
xcf1qn g1qn c1qn sky130_fd_pr__cap_mim_m3_1 w=73.12 l=73.12
xcb1qn0u0 b1qn0 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1qn0 b1qn0 TB0 g1qn VDD sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58
xcb1qn1u0 b1qn1 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn1u1 b1qn1 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1qn1 b1qn1 TB1 g1qn VDD sky130_fd_pr__pfet_01v8 w=33 l=0.15 ad=9.57 as=9.57 pd=66.58 ps=66.58
xcb1qn2u0 b1qn2 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn2u1 b1qn2 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn2u2 b1qn2 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn2u3 b1qn2 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1qn2 b1qn2 TB2 g1qn VDD sky130_fd_pr__pfet_01v8 w=66 l=0.15 ad=19.14 as=19.14 pd=132.6 ps=132.6
xcb1qn3u0 b1qn3 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn3u1 b1qn3 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn3u2 b1qn3 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn3u3 b1qn3 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn3u4 b1qn3 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn3u5 b1qn3 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn3u6 b1qn3 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xcb1qn3u7 b1qn3 c1qn sky130_fd_pr__cap_mim_m3_1 w=15.61 l=15.61
xsw1qn3 b1qn3 TB3 g1qn VDD sky130_fd_pr__pfet_01v8 w=132 l=0.15 ad=38.28 as=38.28 pd=264.6 ps=264.6
cbp1qn c1qn VSS 364f
cwg1qp g1qp VSS 10f
cwg1qn g1qn VSS 10f
cwx1qp x1qp VSS 10f
cwx1qn x1qn VSS 10f

* Q INTEGRATOR 2
xr12qp x1qp g2qp VSS sky130_fd_pr__res_high_po w=0.69 l=34.18
xr12qn x1qn g2qn VSS sky130_fd_pr__res_high_po w=0.69 l=34.18
xr32qp CHQN g2qp VSS sky130_fd_pr__res_high_po w=0.69 l=125.93
xr32qn CHQP g2qn VSS sky130_fd_pr__res_high_po w=0.69 l=125.93
xrx2qp x2ip g2qp VSS sky130_fd_pr__res_high_po w=0.69 l=15.35
xrx2qn x2in g2qn VSS sky130_fd_pr__res_high_po w=0.69 l=15.35
xota2q g2qp g2qn x2qp x2qn REF NB VBP EN ENB VDD VSS chfota tail=5 win=40 snk=1 wsrc=12.6 wout=11 wx=1.1 wn=10 wd=4.5 wf=2.4 rdn=57 cc=17 rz=6 wcas=6 ccm=15 rcr=2000
xlead2qp x2qn c2qp VSS sky130_fd_pr__res_high_po w=5.73 l=3.66
xcf2qp g2qp c2qp sky130_fd_pr__cap_mim_m3_1 w=62.91 l=62.91
xcb2qp0u0 b2qp0 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qp0 b2qp0 TB0 g2qp VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb2qp1u0 b2qp1 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp1u1 b2qp1 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qp1 b2qp1 TB1 g2qp VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb2qp2u0 b2qp2 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp2u1 b2qp2 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp2u2 b2qp2 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp2u3 b2qp2 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qp2 b2qp2 TB2 g2qp VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb2qp3u0 b2qp3 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u1 b2qp3 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u2 b2qp3 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u3 b2qp3 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u4 b2qp3 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u5 b2qp3 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u6 b2qp3 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u7 b2qp3 c2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qp3 b2qp3 TB3 g2qp VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp2qp c2qp VSS 269f
xlead2qn x2qp c2qn VSS sky130_fd_pr__res_high_po w=5.73 l=3.66
xcf2qn g2qn c2qn sky130_fd_pr__cap_mim_m3_1 w=62.91 l=62.91
xcb2qn0u0 b2qn0 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qn0 b2qn0 TB0 g2qn VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb2qn1u0 b2qn1 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn1u1 b2qn1 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qn1 b2qn1 TB1 g2qn VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb2qn2u0 b2qn2 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn2u1 b2qn2 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn2u2 b2qn2 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn2u3 b2qn2 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qn2 b2qn2 TB2 g2qn VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb2qn3u0 b2qn3 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u1 b2qn3 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u2 b2qn3 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u3 b2qn3 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u4 b2qn3 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u5 b2qn3 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u6 b2qn3 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u7 b2qn3 c2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qn3 b2qn3 TB3 g2qn VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp2qn c2qn VSS 269f
cwg2qp g2qp VSS 10f
cwg2qn g2qn VSS 10f
cwx2qp x2qp VSS 10f
cwx2qn x2qn VSS 10f

* Q INTEGRATOR 3
xr23qp x2qp g3qp VSS sky130_fd_pr__res_high_po w=0.69 l=45.36
xr23qn x2qn g3qn VSS sky130_fd_pr__res_high_po w=0.69 l=45.36
xrd3qp CHQN g3qp VSS sky130_fd_pr__res_high_po w=0.69 l=124.36
xrd3qn CHQP g3qn VSS sky130_fd_pr__res_high_po w=0.69 l=124.36
xrx3qp CHIP g3qp VSS sky130_fd_pr__res_high_po w=0.69 l=86.72
xrx3qn CHIN g3qn VSS sky130_fd_pr__res_high_po w=0.69 l=86.72
xliftqp LIFT g3qp VSS sky130_fd_pr__res_high_po w=0.69 l=50.55
xliftqn LIFT g3qn VSS sky130_fd_pr__res_high_po w=0.69 l=50.55
xota3q g3qp g3qn CHQP CHQN REF NB VBP EN ENB VDD VSS chfota tail=4 win=40 snk=1.5 wsrc=12.5 wout=28.6 wx=2.6 wn=40 wd=13.3 wf=27 rdn=100 cc=18 rz=6 wcas=8 ccm=48 rcr=84
xlead3qp CHQN c3qp VSS sky130_fd_pr__res_high_po w=1.41 l=4.88
xcf3qp g3qp c3qp sky130_fd_pr__cap_mim_m3_1 w=27.16 l=27.16
xcb3qp0u0 b3qp0 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qp0 b3qp0 TB0 g3qp VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcb3qp1u0 b3qp1 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp1u1 b3qp1 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qp1 b3qp1 TB1 g3qp VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb3qp2u0 b3qp2 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp2u1 b3qp2 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp2u2 b3qp2 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp2u3 b3qp2 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qp2 b3qp2 TB2 g3qp VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb3qp3u0 b3qp3 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u1 b3qp3 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u2 b3qp3 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u3 b3qp3 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u4 b3qp3 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u5 b3qp3 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u6 b3qp3 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u7 b3qp3 c3qp sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qp3 b3qp3 TB3 g3qp VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cbp3qp c3qp VSS 51f
xlead3qn CHQP c3qn VSS sky130_fd_pr__res_high_po w=1.41 l=4.88
xcf3qn g3qn c3qn sky130_fd_pr__cap_mim_m3_1 w=27.16 l=27.16
xcb3qn0u0 b3qn0 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qn0 b3qn0 TB0 g3qn VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcb3qn1u0 b3qn1 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn1u1 b3qn1 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qn1 b3qn1 TB1 g3qn VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb3qn2u0 b3qn2 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn2u1 b3qn2 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn2u2 b3qn2 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn2u3 b3qn2 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qn2 b3qn2 TB2 g3qn VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb3qn3u0 b3qn3 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u1 b3qn3 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u2 b3qn3 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u3 b3qn3 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u4 b3qn3 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u5 b3qn3 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u6 b3qn3 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u7 b3qn3 c3qn sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qn3 b3qn3 TB3 g3qn VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cbp3qn c3qn VSS 51f
cwg3qp g3qp VSS 10f
cwg3qn g3qn VSS 10f
.ends chf
