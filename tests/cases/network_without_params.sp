* Application network with its .param line lost

.subckt lirem_network VPA DRAIN RFOUT VSS rmatch=12.5 ldc=2.3n
lfeed VPA DRAIN {ldc}
.ends lirem_network
