* comparator
.include preamp.spice
.include latch.spice
.subckt comparator inp inn clk q ibias vdd vss
* preamp outp rises with inp
XPRE inp inn outp outn ibias vdd vss preamp
XLAT outp outn clk q vdd vss latch
XCW1 outp vss cparasitic c=5f  ; route to the latch
XCW2 outn vss cparasitic c=5f  ; route to the latch
.ends comparator
