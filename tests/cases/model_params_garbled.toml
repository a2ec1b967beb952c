# Lirem model parameters, cut off and garbled in transfer

[supply]
vpa_v = 1.3
rsupply_ohm = 0.05

[switch]
ron_ohm = 0.5 ohm
roff_ohm = 1.0e7
[drive
