* The cells of bench probe
* dac, extracted by Magic
.subckt dac top bit7 vss
Cw0 top bit7 9e-16
.ends dac

* channel, extracted by Magic
.subckt channel track bit7 vss
Cw0 track top 3e-16
Cw1 replica bit7 1e-16
Cw2 top replica 2e-17
.ends channel

* channel built from its leaves
.subckt channel_leaves track bit7 vss
XDAC top bit7 vss dac
Cw0 track top 3e-16
.ends channel_leaves
