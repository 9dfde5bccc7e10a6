* comparator
.include preamp.spice
.include latch.spice
.subckt comparator inp inn clk q ibias vdd vss
* preamp outp rises with inp
XPRE inp inn outp outn ibias vdd vss preamp
XLAT outp outn clk q vdd vss latch
.ends comparator
