* the replica's net is not in the extraction
.subckt channel track dac_drive vss
Cw0 track top 5e-16
Cw1 dac_drive top 1e-16
Cw2 top vss 2e-15
.ends channel
