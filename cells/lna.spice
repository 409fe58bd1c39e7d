.subckt lna RFIN OUTP OUTN VB VCT SETTLE LG EN VDD VSS

* INPUT MATCH
* Lg, Ls and Cp follow the power-constrained simultaneous noise and impedance match with Q 15 coils
* of Syu, Meng and Wang, "A 2.4-GHz Low-Flicker-Noise CMOS Sub-Harmonic Receiver", Section II-A,
* equations (4) and (5). The hand values (Ls 0.30 nH) left Re(Zin) near 30 ohm, so Ls and Lg were then
* trimmed in simulation to 50 ohm at 2.44 GHz.
xcblock FEED RFIN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ DC block, 2 pF, small so that VB charges it quickly
cblockbp RFIN VSS 40f $ MIM bottom-plate estimate
crfin RFIN VSS 20f $ wire estimate, pad to DC block
lgate FEED GATELOSS 10.55n $ gate coil, includes 2.13 nH that cancels the DC block
rgate GATELOSS GATE 10.78 $ Q 15 at 2.44 GHz
cgate GATE VSS 10f $ wire estimate
xcp GATE SRC sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ Cp 0.15 pF, 0.04 dB above the best noise figure (0.1 pF) at a lower input Q
cpbp SRC VSS 3f $ MIM bottom-plate estimate
lsource SRC SOURCELOSS 0.65n $ degeneration, sets Re(Zin) to 50 ohm
rsource SOURCELOSS VSS 0.664 $ Q 15 at 2.44 GHz

* CASCODE
xm1 CASC GATE SRC VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=100 ad=34.8 as=35.496 pd=269 ps=274.38 $ input device, 100 fingers of the 2.4 um VB replica unit
* Low gain steers current in the cascode. The cascode is split in 2.4 um fingers: 47 switched
* by HIGH, 3 always on, and 27 that LOW turns on to steer current into VDD. All share gate level
* and source, so the 27:3 split alone sets the 20 dB step at every corner, and the input match
* and the tank are left as they are. The input device still sees the full swing at -20 dBm, and
* the receiver compresses by about 0.1 dB there, so no shunt at the gate is needed.
xm2 TANK HIGH CASC VSS sky130_fd_pr__nfet_01v8 w=112.8 l=0.15 nf=47 ad=16.704 as=16.704 pd=129.12 ps=129.12 $ high gain only, 1/gm 37 ohm at tt, 8 % of the output noise
xm2keep TANK VDD CASC VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=3 ad=1.392 as=1.392 pd=10.76 ps=10.76 $ both modes, with xm2 half of M1
xm2dump VDD LOW CASC VSS sky130_fd_pr__nfet_01v8 w=64.8 l=0.15 nf=27 ad=9.744 as=9.744 pd=75.32 ps=75.32 $ low gain, 1/gm 50 ohm at tt, 2 % of the output noise
ccasc CASC VSS 8f $ wire estimate, three cascodes

* PRIMARY TANK
* The tank resistor takes the loaded Q to 4, so the 11.5 % MIM spread costs the band edges about
* 1 dB instead of the 3 to 6 dB of the bare Q 15 coil.
lprimary TANK PRIMARYLOSS 2.5n $ 153 ohm of tank resistance at Q 4, 19 dB of gain
rprimary PRIMARYLOSS VDD 2.56 $ Q 15 at 2.44 GHz
xctank TANK VDD sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ 1.53 pF, tunes 2.5 nH with the drain and load to 2.44 GHz
ctankbp VDD VSS 32f $ MIM bottom-plate estimate
xrtank TANK VDD VSS sky130_fd_pr__res_high_po w=5.73 l=2.4 $ 209 ohm, de-Q to a loaded Q of 4
ctank TANK VSS 15f $ wire estimate

* SECONDARY
* Centre-tapped secondary as two coupled halves. 5:4 turns give 0.64 of the primary inductance in
* series, with 0.7 from the primary to each half and 0.5 between the halves (0.81 overall).
lplus OUTP PLUSLOSS 0.533n $ half secondary
rplus PLUSLOSS VCT 0.545 $ Q 15 at 2.44 GHz
lminus VCT MINUSLOSS 0.533n $ half secondary
rminus MINUSLOSS OUTN 0.545 $ Q 15 at 2.44 GHz
kplus lprimary lplus 0.7
kminus lprimary lminus 0.7
khalves lplus lminus 0.5
coutp OUTP VSS 20f $ wire estimate, to both mixers
coutn OUTN VSS 20f $ wire estimate, to both mixers
xcvct VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, centre-tap decoupling, bottom plate on VSS

* GATE BIAS
xrbias VB FEED VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ 10.9 kohm, fed at the low-impedance side of Lg to keep its noise out
* The SETTLE switch sits near 0.85 V with only 1.62 V on its gate at slow_cold, where it is almost off
* and takes the bias time constant only from 39 to 30 ns. At typical it gives 7 ns against 34 ns.
xmsettle FEED SETTLE VB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ bypasses the bias resistor during wake-up, fewer strips on FEED

* POWER-DOWN
xmenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter
xmenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter
xmoff GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the input gate to VSS when EN is low

* GAIN MODE
* HIGH is EN and not LG, LOW is EN and LG, so both cascode gates fall with EN whatever LG is.
* The PMOS are 0.5 um long because at 0.15 um an off PMOS leaks about 50 nA/um when fast and hot.
* The NOR pull-up is then about 20 kohm (27 kohm at slow_cold), so each cascode gate is held at
* RF by a MIM. The gate settles after an LG change with a time constant of at most 110 ns.
xmlgp LGB LG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LG inverter
xmlgn LGB LG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ LG inverter
xmhighp1 HIGHP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ HIGH = NOR(ENB, LG)
xmhighp2 HIGH LG HIGHP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhighn1 HIGH ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhighn2 HIGH LG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlowp1 LOWP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LOW = NOR(ENB, LGB)
xmlowp2 LOW LGB LOWP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlown1 LOW ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlown2 LOW LGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xchigh HIGH VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, RF ground of the xm2 gate; at 2 pF the high gain lost 0.12 dB more
xclow LOW VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, RF ground of the xm2dump gate
chighbp HIGH VSS 80f $ MIM bottom-plate estimate
clowbp LOW VSS 40f $ MIM bottom-plate estimate

* SUPPLY DECOUPLING
xcdecap VDD VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, returns the tank and cascode gate current locally

.ends lna
