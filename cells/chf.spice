.subckt chf IIP IIN IQP IQN CHIP CHIN CHQP CHQN TUNE0 TUNE1 TUNE2 TUNE3 VCM VBP EN VDD VSS
* Leapfrog of the doubly terminated third-order Butterworth ladder, shifted to +2 MHz by
* cross-coupling I and Q. x1 and x2 are scaled down by 1.5 and 1.25 from the prototype so that
* they swing under 0.32 V a side at the 1.1 V output level, where VCM leaves 0.4 V to VDD at
* 1.62 V. Integrator 2 runs at 7.5 kohm and integrator 3 at 30 kohm.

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

* TUNING BITS
* The bank switches are PMOS on the virtual grounds, which sit near VCM, where an NMOS gate
* from VDD has under 0.45 V of drive at 1.62 V. TBn low closes the bit's switches.
xtbp0 TB0 TUNE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn0 TB0 TUNE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtbp1 TB1 TUNE1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn1 TB1 TUNE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtbp2 TB2 TUNE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn2 TB2 TUNE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtbp3 TB3 TUNE3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn3 TB3 TUNE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* I INTEGRATOR 1
xrinip IIP g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=31.29 ; 15 kohm, sized for noise
xrinin IIN g1in VSS sky130_fd_pr__res_high_po w=0.69 l=31.29
xrd1ip x1in g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=20.86 ; 10 kohm
xrd1in x1ip g1in VSS sky130_fd_pr__res_high_po w=0.69 l=20.86
xr21ip x2in g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=25.03 ; 12 kohm
xr21in x2ip g1in VSS sky130_fd_pr__res_high_po w=0.69 l=25.03
xrx1ip x1qn g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=14.60 ; 7 kohm, 1/(2 pi 2 MHz C1)
xrx1in x1qp g1in VSS sky130_fd_pr__res_high_po w=0.69 l=14.60
xota1i g1ip g1in x1ip x1in REF NB VBP EN ENB VDD VSS chfota tail=6 win=40 snk=1.5 wsrc=16 wout=14 wx=1.36 wn=16 wd=6.4 wf=6.6 rdn=57 cc=20 rz=2 wcas=8 ccm=15 rcr=2000
xcf1ip g1ip x1in sky130_fd_pr__cap_mim_m3_1 w=66.73 l=66.73 ; 8.95 pF of 11.37 pF at code 6
xcb1ip0u0 b1ip0 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23 ; 414 fF unit
xsw1ip0 b1ip0 TB0 g1ip VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb1ip1u0 b1ip1 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip1u1 b1ip1 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1ip1 b1ip1 TB1 g1ip VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb1ip2u0 b1ip2 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip2u1 b1ip2 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip2u2 b1ip2 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip2u3 b1ip2 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1ip2 b1ip2 TB2 g1ip VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb1ip3u0 b1ip3 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip3u1 b1ip3 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip3u2 b1ip3 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip3u3 b1ip3 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip3u4 b1ip3 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip3u5 b1ip3 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip3u6 b1ip3 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1ip3u7 b1ip3 x1in sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1ip3 b1ip3 TB3 g1ip VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp1ip x1in VSS 303f ; MIM bottom plate estimate
xcf1in g1in x1ip sky130_fd_pr__cap_mim_m3_1 w=66.73 l=66.73
xcb1in0u0 b1in0 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1in0 b1in0 TB0 g1in VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb1in1u0 b1in1 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in1u1 b1in1 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1in1 b1in1 TB1 g1in VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb1in2u0 b1in2 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in2u1 b1in2 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in2u2 b1in2 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in2u3 b1in2 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1in2 b1in2 TB2 g1in VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb1in3u0 b1in3 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in3u1 b1in3 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in3u2 b1in3 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in3u3 b1in3 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in3u4 b1in3 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in3u5 b1in3 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in3u6 b1in3 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1in3u7 b1in3 x1ip sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1in3 b1in3 TB3 g1in VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp1in x1ip VSS 303f
cwg1ip g1ip VSS 10f ; wire estimate
cwg1in g1in VSS 10f
cwx1ip x1ip VSS 10f ; wire estimate
cwx1in x1in VSS 10f

* I INTEGRATOR 2
xr12ip x1ip g2ip VSS sky130_fd_pr__res_high_po w=0.69 l=39.12 ; 18.8 kohm
xr12in x1in g2in VSS sky130_fd_pr__res_high_po w=0.69 l=39.12
xr32ip CHIN g2ip VSS sky130_fd_pr__res_high_po w=0.69 l=117.35 ; 56.2 kohm
xr32in CHIP g2in VSS sky130_fd_pr__res_high_po w=0.69 l=117.35
xrx2ip x2qn g2ip VSS sky130_fd_pr__res_high_po w=0.69 l=16.43 ; 7.88 kohm
xrx2in x2qp g2in VSS sky130_fd_pr__res_high_po w=0.69 l=16.43
xota2i g2ip g2in x2ip x2in REF NB VBP EN ENB VDD VSS chfota tail=3 win=20 snk=1 wsrc=9 wout=11 wx=1.1 wn=10 wd=4.5 wf=2.4 rdn=57 cc=13 rz=2 wcas=6 ccm=15 rcr=2000
xcf2ip g2ip x2in sky130_fd_pr__cap_mim_m3_1 w=62.91 l=62.91 ; 7.95 pF of 10.11 pF at code 6
xcb2ip0u0 b2ip0 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41 ; 368 fF unit
xsw2ip0 b2ip0 TB0 g2ip VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb2ip1u0 b2ip1 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip1u1 b2ip1 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2ip1 b2ip1 TB1 g2ip VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb2ip2u0 b2ip2 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip2u1 b2ip2 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip2u2 b2ip2 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip2u3 b2ip2 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2ip2 b2ip2 TB2 g2ip VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb2ip3u0 b2ip3 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u1 b2ip3 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u2 b2ip3 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u3 b2ip3 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u4 b2ip3 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u5 b2ip3 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u6 b2ip3 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2ip3u7 b2ip3 x2in sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2ip3 b2ip3 TB3 g2ip VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp2ip x2in VSS 269f ; MIM bottom plate estimate
xcf2in g2in x2ip sky130_fd_pr__cap_mim_m3_1 w=62.91 l=62.91
xcb2in0u0 b2in0 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2in0 b2in0 TB0 g2in VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb2in1u0 b2in1 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in1u1 b2in1 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2in1 b2in1 TB1 g2in VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb2in2u0 b2in2 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in2u1 b2in2 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in2u2 b2in2 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in2u3 b2in2 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2in2 b2in2 TB2 g2in VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb2in3u0 b2in3 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u1 b2in3 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u2 b2in3 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u3 b2in3 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u4 b2in3 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u5 b2in3 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u6 b2in3 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2in3u7 b2in3 x2ip sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2in3 b2in3 TB3 g2in VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp2in x2ip VSS 269f
cwg2ip g2ip VSS 10f ; wire estimate
cwg2in g2in VSS 10f
cwx2ip x2ip VSS 10f ; wire estimate
cwx2in x2in VSS 10f

* I INTEGRATOR 3
xr23ip x2ip g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=50.07 ; 24 kohm
xr23in x2in g3in VSS sky130_fd_pr__res_high_po w=0.69 l=50.07
xrd3ip CHIN g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=125.17 ; 60 kohm
xrd3in CHIP g3in VSS sky130_fd_pr__res_high_po w=0.69 l=125.17
xrx3ip CHQN g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=87.62 ; 42 kohm
xrx3in CHQP g3in VSS sky130_fd_pr__res_high_po w=0.69 l=87.62
* The CH outputs sit at VDD/2 and would pull this virtual ground to 0.61 VDD, where the
* PMOS bank switches hardly conduct at slow_cold. A resistor to VDD equal to rd3 and rx3
* in parallel lifts it back to VCM and carries no signal.
xliftip VDD g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=51.54 ; 24.7 kohm
xliftin VDD g3in VSS sky130_fd_pr__res_high_po w=0.69 l=51.54
xota3i g3ip g3in CHIP CHIN REF NB VBP EN ENB VDD VSS chfota tail=4 win=20 snk=1.5 wsrc=12.5 wout=28.6 wx=2.6 wn=40 wd=13.3 wf=27 rdn=100 cc=18 rz=2 wcas=8 ccm=40 rcr=104
xcf3ip g3ip CHIN sky130_fd_pr__cap_mim_m3_1 w=27.16 l=27.16 ; 1.49 pF of 1.89 pF at code 6
xcb3ip0u0 b3ip0 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72 ; 69 fF unit
xsw3ip0 b3ip0 TB0 g3ip VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcb3ip1u0 b3ip1 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip1u1 b3ip1 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3ip1 b3ip1 TB1 g3ip VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb3ip2u0 b3ip2 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip2u1 b3ip2 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip2u2 b3ip2 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip2u3 b3ip2 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3ip2 b3ip2 TB2 g3ip VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb3ip3u0 b3ip3 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u1 b3ip3 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u2 b3ip3 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u3 b3ip3 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u4 b3ip3 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u5 b3ip3 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u6 b3ip3 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3ip3u7 b3ip3 CHIN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3ip3 b3ip3 TB3 g3ip VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cbp3ip CHIN VSS 51f ; MIM bottom plate estimate
xcf3in g3in CHIP sky130_fd_pr__cap_mim_m3_1 w=27.16 l=27.16
xcb3in0u0 b3in0 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3in0 b3in0 TB0 g3in VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcb3in1u0 b3in1 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in1u1 b3in1 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3in1 b3in1 TB1 g3in VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb3in2u0 b3in2 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in2u1 b3in2 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in2u2 b3in2 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in2u3 b3in2 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3in2 b3in2 TB2 g3in VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb3in3u0 b3in3 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u1 b3in3 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u2 b3in3 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u3 b3in3 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u4 b3in3 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u5 b3in3 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u6 b3in3 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3in3u7 b3in3 CHIP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3in3 b3in3 TB3 g3in VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cbp3in CHIP VSS 51f
cwg3ip g3ip VSS 10f ; wire estimate
cwg3in g3in VSS 10f

* Q INTEGRATOR 1
xrinqp IQP g1qp VSS sky130_fd_pr__res_high_po w=0.69 l=31.29
xrinqn IQN g1qn VSS sky130_fd_pr__res_high_po w=0.69 l=31.29
xrd1qp x1qn g1qp VSS sky130_fd_pr__res_high_po w=0.69 l=20.86
xrd1qn x1qp g1qn VSS sky130_fd_pr__res_high_po w=0.69 l=20.86
xr21qp x2qn g1qp VSS sky130_fd_pr__res_high_po w=0.69 l=25.03
xr21qn x2qp g1qn VSS sky130_fd_pr__res_high_po w=0.69 l=25.03
xrx1qp x1ip g1qp VSS sky130_fd_pr__res_high_po w=0.69 l=14.60
xrx1qn x1in g1qn VSS sky130_fd_pr__res_high_po w=0.69 l=14.60
xota1q g1qp g1qn x1qp x1qn REF NB VBP EN ENB VDD VSS chfota tail=6 win=40 snk=1.5 wsrc=16 wout=14 wx=1.36 wn=16 wd=6.4 wf=6.6 rdn=57 cc=20 rz=2 wcas=8 ccm=15 rcr=2000
xcf1qp g1qp x1qn sky130_fd_pr__cap_mim_m3_1 w=66.73 l=66.73
xcb1qp0u0 b1qp0 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1qp0 b1qp0 TB0 g1qp VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb1qp1u0 b1qp1 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp1u1 b1qp1 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1qp1 b1qp1 TB1 g1qp VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb1qp2u0 b1qp2 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp2u1 b1qp2 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp2u2 b1qp2 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp2u3 b1qp2 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1qp2 b1qp2 TB2 g1qp VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb1qp3u0 b1qp3 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp3u1 b1qp3 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp3u2 b1qp3 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp3u3 b1qp3 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp3u4 b1qp3 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp3u5 b1qp3 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp3u6 b1qp3 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qp3u7 b1qp3 x1qn sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1qp3 b1qp3 TB3 g1qp VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp1qp x1qn VSS 303f
xcf1qn g1qn x1qp sky130_fd_pr__cap_mim_m3_1 w=66.73 l=66.73
xcb1qn0u0 b1qn0 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1qn0 b1qn0 TB0 g1qn VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb1qn1u0 b1qn1 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn1u1 b1qn1 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1qn1 b1qn1 TB1 g1qn VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb1qn2u0 b1qn2 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn2u1 b1qn2 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn2u2 b1qn2 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn2u3 b1qn2 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1qn2 b1qn2 TB2 g1qn VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb1qn3u0 b1qn3 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn3u1 b1qn3 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn3u2 b1qn3 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn3u3 b1qn3 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn3u4 b1qn3 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn3u5 b1qn3 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn3u6 b1qn3 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xcb1qn3u7 b1qn3 x1qp sky130_fd_pr__cap_mim_m3_1 w=14.23 l=14.23
xsw1qn3 b1qn3 TB3 g1qn VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp1qn x1qp VSS 303f
cwg1qp g1qp VSS 10f
cwg1qn g1qn VSS 10f
cwx1qp x1qp VSS 10f
cwx1qn x1qn VSS 10f

* Q INTEGRATOR 2
xr12qp x1qp g2qp VSS sky130_fd_pr__res_high_po w=0.69 l=39.12
xr12qn x1qn g2qn VSS sky130_fd_pr__res_high_po w=0.69 l=39.12
xr32qp CHQN g2qp VSS sky130_fd_pr__res_high_po w=0.69 l=117.35
xr32qn CHQP g2qn VSS sky130_fd_pr__res_high_po w=0.69 l=117.35
xrx2qp x2ip g2qp VSS sky130_fd_pr__res_high_po w=0.69 l=16.43
xrx2qn x2in g2qn VSS sky130_fd_pr__res_high_po w=0.69 l=16.43
xota2q g2qp g2qn x2qp x2qn REF NB VBP EN ENB VDD VSS chfota tail=3 win=20 snk=1 wsrc=9 wout=11 wx=1.1 wn=10 wd=4.5 wf=2.4 rdn=57 cc=13 rz=2 wcas=6 ccm=15 rcr=2000
xcf2qp g2qp x2qn sky130_fd_pr__cap_mim_m3_1 w=62.91 l=62.91
xcb2qp0u0 b2qp0 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qp0 b2qp0 TB0 g2qp VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb2qp1u0 b2qp1 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp1u1 b2qp1 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qp1 b2qp1 TB1 g2qp VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb2qp2u0 b2qp2 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp2u1 b2qp2 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp2u2 b2qp2 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp2u3 b2qp2 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qp2 b2qp2 TB2 g2qp VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb2qp3u0 b2qp3 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u1 b2qp3 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u2 b2qp3 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u3 b2qp3 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u4 b2qp3 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u5 b2qp3 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u6 b2qp3 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qp3u7 b2qp3 x2qn sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qp3 b2qp3 TB3 g2qp VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp2qp x2qn VSS 269f
xcf2qn g2qn x2qp sky130_fd_pr__cap_mim_m3_1 w=62.91 l=62.91
xcb2qn0u0 b2qn0 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qn0 b2qn0 TB0 g2qn VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcb2qn1u0 b2qn1 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn1u1 b2qn1 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qn1 b2qn1 TB1 g2qn VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcb2qn2u0 b2qn2 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn2u1 b2qn2 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn2u2 b2qn2 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn2u3 b2qn2 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qn2 b2qn2 TB2 g2qn VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcb2qn3u0 b2qn3 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u1 b2qn3 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u2 b2qn3 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u3 b2qn3 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u4 b2qn3 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u5 b2qn3 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u6 b2qn3 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xcb2qn3u7 b2qn3 x2qp sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41
xsw2qn3 b2qn3 TB3 g2qn VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
cbp2qn x2qp VSS 269f
cwg2qp g2qp VSS 10f
cwg2qn g2qn VSS 10f
cwx2qp x2qp VSS 10f
cwx2qn x2qn VSS 10f

* Q INTEGRATOR 3
xr23qp x2qp g3qp VSS sky130_fd_pr__res_high_po w=0.69 l=50.07
xr23qn x2qn g3qn VSS sky130_fd_pr__res_high_po w=0.69 l=50.07
xrd3qp CHQN g3qp VSS sky130_fd_pr__res_high_po w=0.69 l=125.17
xrd3qn CHQP g3qn VSS sky130_fd_pr__res_high_po w=0.69 l=125.17
xrx3qp CHIP g3qp VSS sky130_fd_pr__res_high_po w=0.69 l=87.62
xrx3qn CHIN g3qn VSS sky130_fd_pr__res_high_po w=0.69 l=87.62
xliftqp VDD g3qp VSS sky130_fd_pr__res_high_po w=0.69 l=51.54
xliftqn VDD g3qn VSS sky130_fd_pr__res_high_po w=0.69 l=51.54
xota3q g3qp g3qn CHQP CHQN REF NB VBP EN ENB VDD VSS chfota tail=4 win=20 snk=1.5 wsrc=12.5 wout=28.6 wx=2.6 wn=40 wd=13.3 wf=27 rdn=100 cc=18 rz=2 wcas=8 ccm=40 rcr=104
xcf3qp g3qp CHQN sky130_fd_pr__cap_mim_m3_1 w=27.16 l=27.16
xcb3qp0u0 b3qp0 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qp0 b3qp0 TB0 g3qp VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcb3qp1u0 b3qp1 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp1u1 b3qp1 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qp1 b3qp1 TB1 g3qp VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb3qp2u0 b3qp2 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp2u1 b3qp2 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp2u2 b3qp2 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp2u3 b3qp2 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qp2 b3qp2 TB2 g3qp VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb3qp3u0 b3qp3 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u1 b3qp3 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u2 b3qp3 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u3 b3qp3 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u4 b3qp3 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u5 b3qp3 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u6 b3qp3 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qp3u7 b3qp3 CHQN sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qp3 b3qp3 TB3 g3qp VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cbp3qp CHQN VSS 51f
xcf3qn g3qn CHQP sky130_fd_pr__cap_mim_m3_1 w=27.16 l=27.16
xcb3qn0u0 b3qn0 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qn0 b3qn0 TB0 g3qn VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcb3qn1u0 b3qn1 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn1u1 b3qn1 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qn1 b3qn1 TB1 g3qn VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb3qn2u0 b3qn2 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn2u1 b3qn2 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn2u2 b3qn2 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn2u3 b3qn2 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qn2 b3qn2 TB2 g3qn VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb3qn3u0 b3qn3 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u1 b3qn3 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u2 b3qn3 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u3 b3qn3 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u4 b3qn3 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u5 b3qn3 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u6 b3qn3 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xcb3qn3u7 b3qn3 CHQP sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72
xsw3qn3 b3qn3 TB3 g3qn VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cbp3qn CHQP VSS 51f
cwg3qp g3qp VSS 10f
cwg3qn g3qn VSS 10f
.ends chf
