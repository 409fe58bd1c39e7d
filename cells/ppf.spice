* Octet-phase RC polyphase filter, three stages, LO near 1.2 GHz.
* LOP and LON in, PH0 to PH7 out, PH(k+1) leading PHk by 45 degrees for the LO sense of the
* receiver. Every resistor is one res_high_po unit (w 1.41 um, l 7.35 um, about 1.97 kohm at tt)
* and every capacitor one cap_mim_m3_1 unit (5 x 5 um, about 53 fF), one instance per unit, the
* same units that layout/ppf.py draws: 76 resistor and 100 MIM units. A MIM's top plate is its
* first pin. The drawn layout's wires and bottom plates come from extraction, so no estimate of
* them stands here.
.subckt ppf LOP LON PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VSS
* STAGE 1, QUADRATURE
* Four sections from the differential LO, each R from one input and C to the other, at omega RC
* 0.8 so that stages 1 and 2 centre the band between the fast and slow passives.
* quad0
xr1q0_1 LOP quad0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35  $ 5 units in parallel (unit about 1.97 kohm), 394 ohm: sets the tap level against the buffers' input
xr1q0_2 LOP quad0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q0_3 LOP quad0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q0_4 LOP quad0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q0_5 LOP quad0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc1q0_1 quad0 LON sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 5 units, 265 fF, omega RC 0.8 at 1.216 GHz
xc1q0_2 quad0 LON sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q0_3 quad0 LON sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q0_4 quad0 LON sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q0_5 quad0 LON sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* quad1
xr1q1_1 LOP quad1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q1_2 LOP quad1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q1_3 LOP quad1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q1_4 LOP quad1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q1_5 LOP quad1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc1q1_1 quad1 LOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q1_2 quad1 LOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q1_3 quad1 LOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q1_4 quad1 LOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q1_5 quad1 LOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* quad2
xr1q2_1 LON quad2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q2_2 LON quad2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q2_3 LON quad2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q2_4 LON quad2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q2_5 LON quad2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc1q2_1 quad2 LOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q2_2 quad2 LOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q2_3 quad2 LOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q2_4 quad2 LOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q2_5 quad2 LOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* quad3
xr1q3_1 LON quad3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q3_2 LON quad3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q3_3 LON quad3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q3_4 LON quad3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr1q3_5 LON quad3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc1q3_1 quad3 LON sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q3_2 quad3 LON sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q3_3 quad3 LON sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q3_4 quad3 LON sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1q3_5 quad3 LON sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* STAGE 2, SPLIT TO EIGHT
* Equation (8) of "A 2.4-GHz Low-Flicker-Noise CMOS Sub-Harmonic Receiver" (Section II-C) leaves
* 8.1 degrees between neighbours, which stage 3 turns into 0.5 dB of I/Q amplitude error. Here all
* eight outputs have the same R and C. An output on a quad phase takes 3 of its 4 resistor units
* from that phase and 4 of its 6 capacitor units from the lagging one, the rest to VSS, and an
* output between two quad phases takes half of each. The weights bracket 1/sqrt(2), so the split
* stays close to 45 degrees over the whole omega-RC range, loaded or not.
* split0
xr2s0a_1 quad0 split0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35  $ 3 units from quad0 and 1 to VSS: 493 ohm, weight 3/4 on the quad phase
xr2s0a_2 quad0 split0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s0a_3 quad0 split0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s0b_1 VSS split0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc2s0a_1 split0 quad3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 4 units to the lagging quad phase and 2 to VSS: 318 fF, omega RC 1.2 at 1.216 GHz
xc2s0a_2 split0 quad3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s0a_3 split0 quad3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s0a_4 split0 quad3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s0b_1 split0 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s0b_2 split0 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* split1
xr2s1a_1 quad0 split1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35  $ 2 units from each neighbouring quad phase: the same 493 ohm, weights 1/2 and 1/2
xr2s1a_2 quad0 split1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s1b_1 quad1 split1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s1b_2 quad1 split1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc2s1a_1 split1 quad0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 3 units to each neighbour: the same 318 fF as an even output
xc2s1a_2 split1 quad0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s1a_3 split1 quad0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s1b_1 split1 quad3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s1b_2 split1 quad3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s1b_3 split1 quad3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* split2
xr2s2a_1 quad1 split2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s2a_2 quad1 split2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s2a_3 quad1 split2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s2b_1 VSS split2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc2s2a_1 split2 quad0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s2a_2 split2 quad0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s2a_3 split2 quad0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s2a_4 split2 quad0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s2b_1 split2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s2b_2 split2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* split3
xr2s3a_1 quad1 split3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s3a_2 quad1 split3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s3b_1 quad2 split3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s3b_2 quad2 split3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc2s3a_1 split3 quad1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s3a_2 split3 quad1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s3a_3 split3 quad1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s3b_1 split3 quad0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s3b_2 split3 quad0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s3b_3 split3 quad0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* split4
xr2s4a_1 quad2 split4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s4a_2 quad2 split4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s4a_3 quad2 split4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s4b_1 VSS split4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc2s4a_1 split4 quad1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s4a_2 split4 quad1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s4a_3 split4 quad1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s4a_4 split4 quad1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s4b_1 split4 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s4b_2 split4 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* split5
xr2s5a_1 quad2 split5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s5a_2 quad2 split5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s5b_1 quad3 split5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s5b_2 quad3 split5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc2s5a_1 split5 quad2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s5a_2 split5 quad2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s5a_3 split5 quad2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s5b_1 split5 quad1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s5b_2 split5 quad1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s5b_3 split5 quad1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* split6
xr2s6a_1 quad3 split6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s6a_2 quad3 split6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s6a_3 quad3 split6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s6b_1 VSS split6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc2s6a_1 split6 quad2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s6a_2 split6 quad2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s6a_3 split6 quad2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s6a_4 split6 quad2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s6b_1 split6 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s6b_2 split6 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* split7
xr2s7a_1 quad3 split7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s7a_2 quad3 split7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s7b_1 quad0 split7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr2s7b_2 quad0 split7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc2s7a_1 split7 quad3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s7a_2 split7 quad3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s7a_3 split7 quad3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s7b_1 split7 quad2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s7b_2 split7 quad2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2s7b_3 split7 quad2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* STAGE 3, INTERPOLATION
* PH0
xr3p0_1 split0 PH0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35  $ 3 units, 657 ohm: the taps see the buffers' 0.2 pF, so this stage runs at a lower R
xr3p0_2 split0 PH0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p0_3 split0 PH0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc3p0_1 PH0 split7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 4 units, 212 fF, omega RC 1.07 at 1.216 GHz, the band's centre after loading
xc3p0_2 PH0 split7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p0_3 PH0 split7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p0_4 PH0 split7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* PH1
xr3p1_1 split1 PH1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p1_2 split1 PH1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p1_3 split1 PH1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc3p1_1 PH1 split0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p1_2 PH1 split0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p1_3 PH1 split0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p1_4 PH1 split0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* PH2
xr3p2_1 split2 PH2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p2_2 split2 PH2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p2_3 split2 PH2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc3p2_1 PH2 split1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p2_2 PH2 split1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p2_3 PH2 split1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p2_4 PH2 split1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* PH3
xr3p3_1 split3 PH3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p3_2 split3 PH3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p3_3 split3 PH3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc3p3_1 PH3 split2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p3_2 PH3 split2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p3_3 PH3 split2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p3_4 PH3 split2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* PH4
xr3p4_1 split4 PH4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p4_2 split4 PH4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p4_3 split4 PH4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc3p4_1 PH4 split3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p4_2 PH4 split3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p4_3 PH4 split3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p4_4 PH4 split3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* PH5
xr3p5_1 split5 PH5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p5_2 split5 PH5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p5_3 split5 PH5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc3p5_1 PH5 split4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p5_2 PH5 split4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p5_3 PH5 split4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p5_4 PH5 split4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* PH6
xr3p6_1 split6 PH6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p6_2 split6 PH6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p6_3 split6 PH6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc3p6_1 PH6 split5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p6_2 PH6 split5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p6_3 PH6 split5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p6_4 PH6 split5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* PH7
xr3p7_1 split7 PH7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p7_2 split7 PH7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xr3p7_3 split7 PH7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.35
xc3p7_1 PH7 split6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p7_2 PH7 split6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p7_3 PH7 split6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3p7_4 PH7 split6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends
