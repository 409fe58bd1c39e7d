.include rxcore.spice
.include ../build/seq.spice

.subckt weyquad RFIN LOP LON IFIP IFIN IFQP IFQN IREF CLK RST_N EN LG READY VDD VSS
xseq CLK RST_N EN bias_en rf_en settle READY VDD VSS seq
xcore RFIN LOP LON IFIP IFIN IFQP IFQN IREF bias_en rf_en settle LG VDD VDD VDD VDD VDD VDD VDD VSS rxcore
.ends weyquad
