* two aggressors that move the decision in opposite senses
.subckt channel track dac_drive vss
Cw0 track top 5e-16
Cw1 replica track 1e-16
Cw2 top dac_drive 1e-16
Cw3 dac_drive replica 2e-16
Cw4 top vss 2e-15
Cw5 replica vss 1e-15
.ends channel
