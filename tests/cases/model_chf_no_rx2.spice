.subckt chf IIP IIN IQP IQN CHIP CHIN CHQP CHQN TUNE0 TUNE1 TUNE2 TUNE3 VCM VBP EN VDD VSS
* RESISTORS, I CHANNEL, P SIDE
xrinip IIP g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=31.29
xlead1ip x1in c1ip VSS sky130_fd_pr__res_high_po w=5.73 l=3.13
xlead2ip x2in c2ip VSS sky130_fd_pr__res_high_po w=5.73 l=3.66
xlead3ip CHIN c3ip VSS sky130_fd_pr__res_high_po w=5.73 l=18.3
xrd1ip x1in g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=31.29
xr21ip x2in g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=31.29
xrx1ip x1qn g1ip VSS sky130_fd_pr__res_high_po w=0.69 l=21.91
xr12ip x1ip g2ip VSS sky130_fd_pr__res_high_po w=0.69 l=93.88
xr32ip CHIN g2ip VSS sky130_fd_pr__res_high_po w=0.69 l=187.76
xr23ip x2ip g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=31.29
xrd3ip CHIN g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=62.59
xrx3ip CHQN g3ip VSS sky130_fd_pr__res_high_po w=0.69 l=43.81
xrinin IIN g1in VSS sky130_fd_pr__res_high_po w=0.69 l=31.29
* INTEGRATOR 1
xcf1ip x1in g1ip sky130_fd_pr__cap_mim_m3_1 w=54.46 l=54.46
xcb1ip0u0 x1in b1ip0 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xsw1ip0 b1ip0 tb0 g1ip VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb1ip1u0 x1in b1ip1 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip1u1 x1in b1ip1 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xsw1ip1 b1ip1 tb1 g1ip VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb1ip2u0 x1in b1ip2 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip2u1 x1in b1ip2 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip2u2 x1in b1ip2 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip2u3 x1in b1ip2 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xsw1ip2 b1ip2 tb2 g1ip VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb1ip3u0 x1in b1ip3 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip3u1 x1in b1ip3 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip3u2 x1in b1ip3 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip3u3 x1in b1ip3 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip3u4 x1in b1ip3 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip3u5 x1in b1ip3 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip3u6 x1in b1ip3 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xcb1ip3u7 x1in b1ip3 sky130_fd_pr__cap_mim_m3_1 w=11.59 l=11.59
xsw1ip3 b1ip3 tb3 g1ip VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* INTEGRATOR 2
xcf2ip x2in g2ip sky130_fd_pr__cap_mim_m3_1 w=44.44 l=44.44
xcb2ip0u0 x2in b2ip0 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xsw2ip0 b2ip0 tb0 g2ip VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb2ip1u0 x2in b2ip1 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip1u1 x2in b2ip1 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xsw2ip1 b2ip1 tb1 g2ip VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb2ip2u0 x2in b2ip2 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip2u1 x2in b2ip2 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip2u2 x2in b2ip2 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip2u3 x2in b2ip2 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xsw2ip2 b2ip2 tb2 g2ip VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb2ip3u0 x2in b2ip3 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip3u1 x2in b2ip3 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip3u2 x2in b2ip3 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip3u3 x2in b2ip3 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip3u4 x2in b2ip3 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip3u5 x2in b2ip3 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip3u6 x2in b2ip3 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xcb2ip3u7 x2in b2ip3 sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44
xsw2ip3 b2ip3 tb3 g2ip VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* INTEGRATOR 3
xcf3ip CHIN g3ip sky130_fd_pr__cap_mim_m3_1 w=38.47 l=38.47
xcb3ip0u0 CHIN b3ip0 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xsw3ip0 b3ip0 tb0 g3ip VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb3ip1u0 CHIN b3ip1 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip1u1 CHIN b3ip1 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xsw3ip1 b3ip1 tb1 g3ip VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb3ip2u0 CHIN b3ip2 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip2u1 CHIN b3ip2 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip2u2 CHIN b3ip2 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip2u3 CHIN b3ip2 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xsw3ip2 b3ip2 tb2 g3ip VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb3ip3u0 CHIN b3ip3 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip3u1 CHIN b3ip3 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip3u2 CHIN b3ip3 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip3u3 CHIN b3ip3 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip3u4 CHIN b3ip3 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip3u5 CHIN b3ip3 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip3u6 CHIN b3ip3 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xcb3ip3u7 CHIN b3ip3 sky130_fd_pr__cap_mim_m3_1 w=8.16 l=8.16
xsw3ip3 b3ip3 tb3 g3ip VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends chf
