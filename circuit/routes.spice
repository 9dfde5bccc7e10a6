* Estimated loads of the routes between the channel's blocks
* A deck that builds the channel from its leaves joins these to the nets of
* the same names. The drawn channel carries its own routes in its extraction.

.subckt routes divided0 divided1 divided2 divided3 vin bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 dac_enable top replica vcm vref vss
XCWDIVIDED0 divided0 vss cparasitic c=10f
XCWDIVIDED1 divided1 vss cparasitic c=10f
XCWDIVIDED2 divided2 vss cparasitic c=10f
XCWDIVIDED3 divided3 vss cparasitic c=10f
XCWVIN vin vss cparasitic c=40f
XCWB7 bot7 vss cparasitic c=60f
XCWB6 bot6 vss cparasitic c=30f
XCWB5 bot5 vss cparasitic c=16f
XCWB4 bot4 vss cparasitic c=8f
XCWB3 bot3 vss cparasitic c=5f
XCWB2 bot2 vss cparasitic c=3f
XCWB1 bot1 vss cparasitic c=2f
XCWB0 bot0 vss cparasitic c=2f
XCWD0 botd0 vss cparasitic c=2f
XCWD1 botd1 vss cparasitic c=2f
XCWENABLE dac_enable vss cparasitic c=10f
XCWTOP top vss cparasitic c=15f
XCWREPLICA replica vss cparasitic c=15f
XCWVCM vcm vss cparasitic c=20f
XCWVREF vref vss cparasitic c=40f
.ends routes
