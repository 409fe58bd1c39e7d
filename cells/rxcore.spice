.subckt rxcore RFIN LOP LON IFIP IFIN IFQP IFQN CHIP CHIN CHQP CHQN IREF CHF_TUNE0 CHF_TUNE1 CHF_TUNE2 CHF_TUNE3 BIAS_EN RF_EN SETTLE LG VDDBIAS VDDLNA VDDLO VDDMIXI VDDMIXQ VDDIFI VDDIFQ VDDCHF VSS
* Each block has its own supply pin so that benches can read its current. The
* macro ties them together at its VDD pad.

* BIAS
xbias IREF BIAS_EN vb vct vlo vcm ibuf vbp VDDBIAS VSS bias

* RF PATH
xlna RFIN rfp rfn vb vct SETTLE LG RF_EN VDDLNA VSS lna
crfp rfp VSS 15f  $ wire estimate, 150 um from the secondary to four gm gates
crfn rfn VSS 15f  $ wire estimate

* LO PATH
xppf LOP LON ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 VSS ppf
xbuf0 ph0 lo0 vlo ibuf RF_EN VDDLO VSS lobuf
xbuf1 ph1 lo1 vlo ibuf RF_EN VDDLO VSS lobuf
xbuf2 ph2 lo2 vlo ibuf RF_EN VDDLO VSS lobuf
xbuf3 ph3 lo3 vlo ibuf RF_EN VDDLO VSS lobuf
xbuf4 ph4 lo4 vlo ibuf RF_EN VDDLO VSS lobuf
xbuf5 ph5 lo5 vlo ibuf RF_EN VDDLO VSS lobuf
xbuf6 ph6 lo6 vlo ibuf RF_EN VDDLO VSS lobuf
xbuf7 ph7 lo7 vlo ibuf RF_EN VDDLO VSS lobuf
clo0 lo0 VSS 6f  $ wire estimate, 60 um from buffer to switch gates
clo1 lo1 VSS 6f  $ wire estimate
clo2 lo2 VSS 6f  $ wire estimate
clo3 lo3 VSS 6f  $ wire estimate
clo4 lo4 VSS 6f  $ wire estimate
clo5 lo5 VSS 6f  $ wire estimate
clo6 lo6 VSS 6f  $ wire estimate
clo7 lo7 VSS 6f  $ wire estimate

* MIXERS
* The Q mixer takes the odd phases on the same pins, so its 2LO leads by 90
* degrees and IFQ lags IFI for RF above twice the LO.
xmixi rfp rfn lo0 lo2 lo4 lo6 mip min vcm vbp RF_EN VDDMIXI VSS mixer
xmixq rfp rfn lo1 lo3 lo5 lo7 mqp mqn vcm vbp RF_EN VDDMIXQ VSS mixer
cmip mip VSS 10f  $ wire estimate, 100 um mixer to IF amplifier
cmin min VSS 10f  $ wire estimate
cmqp mqp VSS 10f  $ wire estimate
cmqn mqn VSS 10f  $ wire estimate

* IF AMPLIFIERS
xifi mip min IFIP IFIN SETTLE vcm vbp RF_EN VDDIFI VSS ifamp
xifq mqp mqn IFQP IFQN SETTLE vcm vbp RF_EN VDDIFQ VSS ifamp
cifip IFIP VSS 20f  $ wire estimate, 200 um to the macro edge
cifin IFIN VSS 20f  $ wire estimate
cifqp IFQP VSS 20f  $ wire estimate
cifqn IFQN VSS 20f  $ wire estimate

* CHANNEL FILTER
xchf IFIP IFIN IFQP IFQN CHIP CHIN CHQP CHQN CHF_TUNE0 CHF_TUNE1 CHF_TUNE2 CHF_TUNE3 vcm vbp RF_EN VDDCHF VSS chf
cchip CHIP VSS 20f  $ wire estimate, 200 um to the macro edge
cchin CHIN VSS 20f  $ wire estimate
cchqp CHQP VSS 20f  $ wire estimate
cchqn CHQN VSS 20f  $ wire estimate
.ends rxcore
