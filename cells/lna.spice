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
xm2 TANK VDD CASC VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=50 ad=17.4 as=18.096 pd=134.5 ps=139.88 $ cascode, half of M1 to keep CASC and TANK small, gate on VDD
ccasc CASC VSS 5f $ wire estimate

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

* SUPPLY DECOUPLING
xcdecap VDD VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, returns the tank and cascode gate current locally

.ends lna
