# Lirem model parameters near those of the model bench at tt, rounded; the transfer table is a
# smooth square law with a subthreshold tail and the chain a linear 20 dB, not simulations
corner = "tt"

[supply]
vpa_v = 1.3
rsupply_ohm = 0.05
vdrv_v = 1.8

[switch]
ron_ohm = 0.5
roff_ohm = 1.0e7
rstrap_ohm = 0.054
width_um = 7000.0
threshold_v = 0.75
cgate_f = 11.0e-12

[drive]
frequency_hz = 9.0e8
duty = 0.5
rise_s = 60e-12
fall_s = 90e-12
gate_low_v = 0.3
gate_high_v = 1.6
gate_mean_v = 0.95
cc_units = 33
pdrv_w = 0.085
pbias_w = 1.1e-4

[shunt]
voltage_v = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
charge_c = [0.0, 12e-12, 22e-12, 31e-12, 40e-12, 49e-12, 58e-12, 67e-12]
units = 2
unit_f = 1.82e-12
wiring_f = 2.46e-12

[network]
f0_hz = 8.7e8
qpass = 20.0
qloaded = 2.0
rloss_ohm = 4.5
rmatch_ohm = 12.5
ldc_h = 2.3e-9
rload_ohm = 50.0

[band]
fmin_hz = 8.0e8
fmax_hz = 1.0e9
points = 5
compare_hz = 9.0e8

[transistor]
pout_dbm = 17.2
eff_pct = 49.2
pae_pct = 28.0

[linear]
frequency_hz = 9.0e8
bias_v = 0.8
fit_span_v = 0.5
target_dbm = 10.0
gds_s = 0.005
gate_v = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20, 1.25, 1.30, 1.35, 1.40, 1.45, 1.50]
drain_a = [5.532e-13, 7.256e-12, 9.517e-11, 1.248e-09, 1.632e-08, 2.121e-07, 2.69e-06, 3.146e-05, 0.0002918, 0.001711, 0.005856, 0.01341, 0.02407, 0.03734, 0.05282, 0.07021, 0.08926, 0.1098, 0.1316, 0.1545, 0.1785, 0.2034, 0.2292, 0.2557, 0.2828, 0.3106, 0.339]

[chain]
frequency_hz = 9.0e8
source_ohm = 50.0
input_v = [0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.10, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16]
gate_v = [0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80]
phase_deg = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
