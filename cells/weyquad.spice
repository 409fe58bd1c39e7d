.include rxcore.spice
.include ../build/seq.spice

.subckt weyquad RFIN LOP LON IFIP IFIN IFQP IFQN CHIP CHIN CHQP CHQN IREF CHF_TUNE0 CHF_TUNE1 CHF_TUNE2 CHF_TUNE3 CLK RST_N EN LG READY VDD VSS
xseq CLK RST_N EN bias_en rf_en settle READY VDD VSS seq
xcore RFIN LOP LON IFIP IFIN IFQP IFQN CHIP CHIN CHQP CHQN IREF CHF_TUNE0 CHF_TUNE1 CHF_TUNE2 CHF_TUNE3 bias_en rf_en settle LG VDD VDD VDD VDD VDD VDD VDD VDD VSS rxcore
.ends weyquad
