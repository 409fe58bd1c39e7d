.subckt chfota INP INN OUTP OUTN REF NB VBP EN ENB VDD VSS tail=6 win=80 snk=1.5 wsrc=16 wout=14 wx=1.36 wn=16 wd=6.4 wf=6.6 rdn=57 cc=20 rz=6 wcas=8 ccm=15 rcr=2000
* Two stages, because the integrators drive resistors of 7 to 60 kohm and the CH pins 10 kohm.
* pfet_01v8 needs 1.0 to 1.25 V of gate drive at slow_cold, so the output PMOS gate A sits near
* VDD - 1.1 V, below the drains of the NMOS input pair at VCM. The pair is therefore folded onto
* PMOS cascodes. Their gate CG sits one NMOS gate drive below the tail, near VSS at the slow
* corners, so that FA rests 0.65 V above the tail at tt and slow_hot.

* INPUT STAGE
vprobep INP GP 0 ; zero-volt loop probe for the loops testbench
vproben INN GN 0 ; zero-volt loop probe for the loops testbench
xinp FA GP T VSS sky130_fd_pr__nfet_01v8 w={win} l=1 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58} ; L = 1 um, flicker noise was half the pair's noise at 2 MHz with 0.5 um
xinn FB GN T VSS sky130_fd_pr__nfet_01v8 w={win} l=1 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58}
xtail T NB VSS VSS sky130_fd_pr__nfet_01v8 w={4*tail} l=1 ad={1.16*tail} as={1.16*tail} pd={8*tail+0.58} ps={8*tail+0.58} ; tail units of 10 uA
* The PMOS sources take their gate from the midpoint of A and B, so that A and B rest one
* PMOS gate drive below VDD, the level at which the output devices copy the source current.
xsrca FA M VDD VDD sky130_fd_pr__pfet_01v8 w={wsrc} l=0.5 ad={0.29*wsrc} as={0.29*wsrc} pd={2*wsrc+0.58} ps={2*wsrc+0.58}
xsrcb FB M VDD VDD sky130_fd_pr__pfet_01v8 w={wsrc} l=0.5 ad={0.29*wsrc} as={0.29*wsrc} pd={2*wsrc+0.58} ps={2*wsrc+0.58}
xrma A M VSS sky130_fd_pr__res_high_po w=0.69 l=400 ; 192 kohm
xrmb B M VSS sky130_fd_pr__res_high_po w=0.69 l=400
xcasa A CG FA VDD sky130_fd_pr__pfet_01v8 w={wcas} l=0.5 ad={0.29*wcas} as={0.29*wcas} pd={2*wcas+0.58} ps={2*wcas+0.58}
xcasb B CG FB VDD sky130_fd_pr__pfet_01v8 w={wcas} l=0.5 ad={0.29*wcas} as={0.29*wcas} pd={2*wcas+0.58} ps={2*wcas+0.58}
xcgf VDD T CG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode bias follower
xcgs CG NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA
xsnka A NB VSS VSS sky130_fd_pr__nfet_01v8 w={9.6*snk} l=4 ad={2.78*snk} as={2.78*snk} pd={19.2*snk+0.58} ps={19.2*snk+0.58} ; long against flicker noise, 9.6 um per 10 uA against the 4 um reference at L = 1 um
xsnkb B NB VSS VSS sky130_fd_pr__nfet_01v8 w={9.6*snk} l=4 ad={2.78*snk} as={2.78*snk} pd={19.2*snk+0.58} ps={19.2*snk+0.58}

* OUTPUT STAGE
* Class AB in part. Each output's NMOS copies the PMOS current of the opposite side, so that a
* side which must sink gets more than its resting current, and a sink driven by the CMFB
* carries the rest. The copy is held near half of the PMOS current. At or above the PMOS
* current, the common mode of A and of the outputs closed a positive loop through Cc.
xpup OUTP A VDD VDD sky130_fd_pr__pfet_01v8 w={wout} l=0.5 ad={0.29*wout} as={0.29*wout} pd={2*wout+0.58} ps={2*wout+0.58}
xpun OUTN B VDD VDD sky130_fd_pr__pfet_01v8 w={wout} l=0.5 ad={0.29*wout} as={0.29*wout} pd={2*wout+0.58} ps={2*wout+0.58}
xpxa EA A VDD VDD sky130_fd_pr__pfet_01v8 w={wx} l=0.5 ad={0.29*wx} as={0.29*wx} pd={2*wx+0.58} ps={2*wx+0.58}
xpxb EB B VDD VDD sky130_fd_pr__pfet_01v8 w={wx} l=0.5 ad={0.29*wx} as={0.29*wx} pd={2*wx+0.58} ps={2*wx+0.58}
xdna EA EA VSS VSS sky130_fd_pr__nfet_01v8 w={wd} l=0.5 ad={0.29*wd} as={0.29*wd} pd={2*wd+0.58} ps={2*wd+0.58}
xdnb EB EB VSS VSS sky130_fd_pr__nfet_01v8 w={wd} l=0.5 ad={0.29*wd} as={0.29*wd} pd={2*wd+0.58} ps={2*wd+0.58}
xpdp OUTP EB VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpdn OUTN EA VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xfxp OUTP CR VSS VSS sky130_fd_pr__nfet_01v8 w={wf} l=1 ad={0.29*wf} as={0.29*wf} pd={2*wf+0.58} ps={2*wf+0.58}
xfxn OUTN CR VSS VSS sky130_fd_pr__nfet_01v8 w={wf} l=1 ad={0.29*wf} as={0.29*wf} pd={2*wf+0.58} ps={2*wf+0.58}

* COMPENSATION
xccp A CZP sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
xccn B CZN sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
xrzp CZP OUTP VSS sky130_fd_pr__res_high_po w=0.69 l={rz}
xrzn CZN OUTN VSS sky130_fd_pr__res_high_po w=0.69 l={rz}

* COMMON-MODE FEEDBACK
* The sense divider scales the output common mode down to REF (VDD/6), where a PMOS pair
* still has headroom at slow_cold. rdn sets the target: 400/57 gives 0.75 VDD, 400/100 VDD/2.
xrsp OUTP S VSS sky130_fd_pr__res_high_po w=0.69 l=400
xrsn OUTN S VSS sky130_fd_pr__res_high_po w=0.69 l=400
xrdn S SD VSS sky130_fd_pr__res_high_po w=0.69 l={rdn}
xrdo SD EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; opens the divider in sleep
vprobec S SG 0 ; zero-volt loop probe for the loops testbench
xcmt TC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xcms CO SG TC VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmr CR REF TC VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmd CO CO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmo CR CO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcr CR CO VSS sky130_fd_pr__res_high_po w=0.69 l={rcr} ; lowers the loop gain where the outputs see little network
xcco CR VSS sky130_fd_pr__cap_mim_m3_1 w={ccm} l={ccm} ; dominant pole of the common-mode loop

* SLEEP
xoffa A EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffb B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffea EA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffeb EB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffco CR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
cwa A VSS 5f ; wire estimate
cwb B VSS 5f ; wire estimate
cwop OUTP VSS 15f ; wire estimate
cwon OUTN VSS 15f ; wire estimate
cbpp CZP VSS {4e-17*cc*cc} ; MIM bottom plate estimate
cbpn CZN VSS {4e-17*cc*cc} ; MIM bottom plate estimate
.ends chfota
