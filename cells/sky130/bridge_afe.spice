* Bridge front end: stage 1, stage 2, trim DAC, trim reference and master bias
* The window comparator and the current sensor are not built yet, so their bias
* outputs return to VSS; left open, their nodes float and defeat Newton.
.subckt bridge_afe VDD VSS INP INN REF VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
XBIAS VDD VSS ia1 ia2 ia3 VSS VSS bias
XTRIMREF VDD VSS itrim trimref
XINA VDD VSS INP INN REF VOUT ia1 ia2 ia3 itrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ina
.ends bridge_afe
