# Figures of the matched-cell rows on the extracted cells of commit 755f5b6, 2026-12-20.
# id_over_gm_mv: signoff sim signoff/primitives.toml BENCH --corner tt --samples 0
# hand: python3 -m lattx.pelgrom with that Id/gm
# samples_20, samples_300: signoff sim signoff/primitives.toml BENCH --samples N --corner tt

[rows.pair_2x2_offset]
id_over_gm_mv = 81.17
hand = 2.784
samples_20 = 2.881
samples_300 = 2.731

[rows.pair_4x8_offset]
id_over_gm_mv = 43.007
hand = 0.9777
samples_20 = 1.268
samples_300 = 0.9269

[rows.mirror_1to1_error]
id_over_gm_mv = 79.19
hand = 0.02483
samples_20 = 0.01960
samples_300 = 0.02268

[rows.mirror_1to4_error]
id_over_gm_mv = 79.185
hand = 0.01963
samples_20 = 0.01454
samples_300 = 0.01875

# Simulated figures on either side of the tolerance about the 2x2 pair's hand figure,
# and a factor of 2 each way
[[near]]
simulated = 3.745
agrees = true

[[near]]
simulated = 3.773
agrees = false

[[near]]
simulated = 1.813
agrees = true

[[near]]
simulated = 1.796
agrees = false

[[near]]
simulated = 5.568
agrees = false

[[near]]
simulated = 1.392
agrees = false
