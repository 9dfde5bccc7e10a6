* parallel capacitors in both node orders
.subckt channel track dac_drive vss
C1 track top 1e-16
C2 top track 2e-16
C3 track top 0.05f
C4 replica track 1e-16
C5 track replica 300a
C6 top vss 1p
C7 replica vss 1p
.ends channel
