# Model parameters from the block decks of benches/model, written by vibra/model_bench.py
corner         = "tt"
storage_v      = 2.7
detect_drop_v  = 0.0806993787
ov_knee_v      = 4.50527525
tail_stop_ohm  = 5.21062566
inversion_k    = 0.851247515
idle_a         = 1.01869052e-07
detect_noise_v = 0.000194360008
zcs_noise_v    = 6.26512712e-06
load_v         = [0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 2.25, 2.5, 2.75, 3, 3.25, 3.5, 3.75, 4, 4.25, 4.5, 4.75]
load_a         = [5.28348e-09, 6.77707e-09, 9.2474e-08, 2.15415e-08, 2.49379e-08, 2.70155e-08, 2.83932e-08, 2.95982e-08, 3.26271e-08, 2.19329e-07, 2.02133e-07, 2.27091e-07, 2.78011e-07, 3.3691e-07, 3.50594e-07, 3.47494e-07, 3.41145e-07, 3.2976e-07]

[full]
nvc_on_ohm  = 9.53192178
s_on_ohm    = 2.27621088
x2_on_ohm   = 3.562079
nvc_stop_v  = 1.37501698
pair_ohm    = 13.9435451
handover_s  = 4.6564895e-07
x1_on_ohm   = 1.79215993
pa_on_ohm   = 8.36902661
zcs_trip_v  = 0.00533605395
zcs_delay_s = 3.84642818e-08
diode_v     = 0.72453816
control_c   = 7.36638891e-10

[rci]
nvc_on_ohm  = 14.2613049
s_on_ohm    = 2.40500557
x2_on_ohm   = 3.55135089
nvc_stop_v  = 1.3541051
pair_ohm    = 14.3329866
handover_s  = 4.29394942e-07
x1_on_ohm   = 1.65657705
pa_on_ohm   = 8.81794237
zcs_trip_v  = 0.00533241535
zcs_delay_s = 3.83997296e-08
diode_v     = 0.724426106
control_c   = 4.69695471e-10
