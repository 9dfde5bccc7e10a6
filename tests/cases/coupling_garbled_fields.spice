* a capacitor line cut short
.subckt channel track dac_drive vss
Cw0 track top 5e-16
Cw1 replica track
Cw2 top vss 2e-15
.ends channel
