* one-pole op-amp in place of the OTA, for the tone study only: gain {gain}, 200 fF at the input
.subckt ota vinp vinn vout ibias vdda vss
gamp vout vinp vinn vinp 12.566u
rout vout vinp {gain/12.566u}
cout vout vinp 0.5p
cin vinn vinp 0.2p
rbias ibias vdda 1meg
.ends
