* a capacitor whose value is no number
.subckt channel track dac_drive vss
Cw0 track top 5e-16
Cw1 replica track 1.0e-16x
Cw2 top vss 2e-15
.ends channel
