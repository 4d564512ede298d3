* Stand-in for AZ1 in the bench tests: a transconductor of 50 uS into 2 GOhm, with 1 MOhm on ibias
.subckt az1 vdd vss inp inn out ibias
gdut vss out inp inn 50u
rdut out vss 2g
rbias ibias vss 1meg
.ends
