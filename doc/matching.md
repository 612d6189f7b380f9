# Matched pair and current mirror

The receive-side VGA of the next release builds its input stage and its bias from two primitives, a matched pair and a current mirror. The transmit driver uses neither. Each cell is one row of identical `sg13_lv_nmos` units with a dummy unit at both ends, and the units of the two devices are ordered so that both devices share one centroid. Both cells come in two sizes. Their device tables are in `lattx/tables/matched.py`, `lattx/primitives/cmos_cell.py` draws them, and their schematics and symbols under `xschem/` are written from the same tables when you run `make`.

## Device choice

Both cells are thin oxide. The kit's ngspice mismatch parameters give `sg13_lv_nmos` a threshold mismatch (`delvto_mm`) of 3.9 mV um against 7 mV um for `sg13_hv_nmos`. The same offset therefore takes (7 / 3.9)^2 = 3.2 times less gate area in thin oxide, and the input capacitance falls with it. The VGA's small signals do not need 3.3 V, so the cells sit in the 1.2 V domain.

## Matched pair

| Port | Direction | Function |
|---|---|---|
| `da`, `db` | out | drains of devices A and B |
| `ga`, `gb` | in | gates of A and B |
| `s` | inout | common source |
| `vss` | inout | bulk, and every terminal of the dummies |

Every finger is 2 um wide with L 0.5 um. The cell name reads as units per device by fingers per unit.

| Cell | Each device | Row | Gate area per device |
|---|---|---|---|
| `matched_pair_2x2` | 2 units of 2 fingers | dummy A B B A dummy | 8 um x 0.5 um |
| `matched_pair_4x8` | 4 units of 8 fingers | dummy A B B A B A A B dummy | 64 um x 0.5 um |

The 4x8 order cancels a linear gradient along the row and also a quadratic one, because the squared distances of the A units from the middle add up to the same 21 unit pitches squared as those of the B units. A unit has an even number of fingers, so both its outer diffusions are sources and half of its fingers carry current to the left and half to the right. A tilted implant then shifts A and B alike.

## Current mirror

| Port | Direction | Function |
|---|---|---|
| `in` | in | diode drain and gate, where the reference current enters |
| `out` | out | output drain |
| `vss` | inout | sources, bulk and the dummies |

A unit is 2 fingers of 2 um with L 1 um, for the diode and the output alike, and the diode is 2 units in both sizes.

| Cell | Diode | Output | Row |
|---|---|---|---|
| `current_mirror_1to1` | 2 units | 2 units | dummy O D D O dummy |
| `current_mirror_1to4` | 2 units | 8 units | dummy O O D O O O O D O O dummy |

## Layout

Each cell is one NMOS section without an NWell. Every unit is its own device in its own column, 0.7 um from the next, and the channel above the row carries one Metal3 track per net. The mirror's sources run straight into the substrate tap row. The dummies have all four terminals on `vss`, and signoff's LVS drops them as shorted devices in both netlists, so that it compares two merged devices per cell.

A substrate tie column stands at each end of the row. The 30 um latch-up reach needs inner tie columns in the long rows, and the table places them symmetric about the middle (after columns 2, 4 and 6 of the 4x8 pair, counting the left dummy as 0, and after column 5 of the 1:4 mirror). Every unit of the pair that stands next to a tie therefore has a mirror image of the other device next to a tie as well. Left to itself, the generator would have put the ties of the 4x8 pair after columns 2, 5 and 8. The generator refuses chosen ties that leave a column beyond the 30 um reach or that stand closer than the 1.98 um nBuLay notch.

| Cell | Size (um) |
|---|---|
| `matched_pair_2x2` | 19.90 x 7.51 |
| `matched_pair_4x8` | 87.04 x 7.51 |
| `current_mirror_1to1` | 25.90 x 5.95 |
| `current_mirror_1to4` | 49.56 x 5.95 |

The outlines are those printed by `make layout` on 2026-12-20.

## Benches and rows

| Bench | Deck | What it runs |
|---|---|---|
| `matched_pair` | `benches/matched_pair.sp` | both pairs, each device diode-connected and fed 50 uA from vddl, sources on vss |
| `current_mirror` | `benches/current_mirror.sp` | both mirrors, 25 uA into `in`, `out` held at the voltage of `in` by a VCVS |

The pair bench biases each device at 50 uA, which makes a 100 uA tail for the VGA input pair, and 25 uA through the 1:4 mirror gives that tail. The pair bench prints the offset `v(ga) - v(gb)` in mV and the mirror bench the ratio of output to input current. With the output drain held at the diode voltage, only mismatch moves the ratio. Both benches also print Id/gm of their devices, which is the gate or diode voltage step for 1 % more current over ln 1.01, for the hand calculation below.

The four rows run over 20 fixed-seed mismatch samples at tt only, because a process corner moves both devices alike. Each limit is a round value about 1.4 times the hand figure, so that a doubled mismatch, which doubles every figure, fails every row.

| Row | Figure | Limit |
|---|---|---|
| `pair_2x2_offset` | sigma of the 2x2 offset | 4 mV |
| `pair_4x8_offset` | sigma of the 4x8 offset | 1.4 mV |
| `mirror_1to1_error` | sigma over mean of the 1:1 ratio | 0.035 |
| `mirror_1to4_error` | sigma over mean of the 1:4 ratio | 0.028 |

## Pelgrom hand calculation

In the kit's model, every MOS instance draws four deviations of its own. The threshold shift has a sigma of `delvto_mm` / sqrt(m w l) and the mobility factor one of `factuo_mm` / sqrt(m w l), with w and l of that instance in um. The width and length deviate by `dw_mm` and `dl_mm`, absolute for each instance. Magic extracts one instance per finger, so a device of n fingers of width w and length L has

    sigma_vt   = delvto_mm / sqrt(n w L)
    sigma_beta = sqrt(factuo_mm^2 / (n w L) + (dw_mm / w)^2 / n + (dl_mm / L)^2 / n)

The threshold and mobility terms thus follow the gate area of the whole device, and the width and length terms average down only with the number of fingers.

| Parameter | `sg13_lv_nmos` |
|---|---|
| `delvto_mm` | 3.9 mV um |
| `factuo_mm` | 0.5 % um |
| `dw_mm` | 4 nm |
| `dl_mm` | 2 nm |

For two diode-connected devices at equal currents, the gate difference is the threshold difference less Id/gm times the difference of the current factors. A mirror's ratio moves by gm/Id times the threshold difference and by the difference of the current factors.

    sigma_offset = sqrt(sigma_vt,A^2 + sigma_vt,B^2 + (Id/gm)^2 (sigma_beta,A^2 + sigma_beta,B^2))
    sigma_ratio  = sqrt((sigma_vt,D^2 + sigma_vt,O^2) / (Id/gm)^2 + sigma_beta,D^2 + sigma_beta,O^2)

For the 2x2 pair, each device is 4 fingers of 2 um by 0.5 um, 4 um^2 in all. Its threshold sigma is 3.9 / 2 = 1.95 mV, so 2.76 mV for the difference. Its current factor has 0.25 % from mobility, 0.1 % from width (0.2 % per finger over sqrt 4) and 0.2 % from length (0.4 % per finger over sqrt 4), together 0.335 %, or 0.474 % for the difference. At the bench's Id/gm of 81.2 mV that adds 0.38 mV, and the offset sigma is 2.78 mV. The 4x8 pair has 32 um^2 per device, so 0.975 mV of threshold difference, and its current factor adds only 0.07 mV at Id/gm 43.0 mV, for 0.978 mV in all. The threshold term rules both sizes, so the 4x8 pair is better by 2.85, close to the sqrt(8) = 2.83 of its eight times larger area.

For the 1:1 mirror, the diode and the output are each 4 fingers of 2 um by 1 um, 8 um^2. The threshold difference is 3.9 x sqrt(2 / 8) = 1.95 mV, which over Id/gm of 79.2 mV is 2.46 %. The current factors add 0.32 % (0.177 % mobility, 0.1 % width and 0.1 % length per device), and the ratio sigma is 2.48 %. The 1:4 output has 32 um^2, so the threshold difference is 3.9 x sqrt(1/8 + 1/32) = 1.54 mV and the ratio sigma 1.96 %. That is 0.79 of the 1:1 figure, not 0.5, because the diode's share stays as it is.

You can recompute the hand figures from the kit installed under `$PDK_ROOT`:

    python3 -m lattx.pelgrom --id-over-gm pair_2x2_offset=81.17 --id-over-gm pair_4x8_offset=43.007 \
      --id-over-gm mirror_1to1_error=79.19 --id-over-gm mirror_1to4_error=79.185

It stops if a parameter is missing from the kit or if the kit's model no longer scales the parameters as above. `tests/test_matching.py` recomputes the figures and holds them, and the simulated ones, to the table below.

## Results

The Id/gm values are from `signoff sim signoff/primitives.toml BENCH --corner tt --samples 0`, and the simulated figures from `signoff sim signoff/primitives.toml BENCH --samples 20 --corner tt` and the same with `--samples 300`. All three ran on the extracted cells of commit 755f5b6 on 2026-12-20.

| Row | Limit | Hand | 20 samples | 300 samples |
|---|---|---|---|---|
| `pair_2x2_offset` | at most 4 mV | 2.78 mV | 2.88 mV | 2.73 mV |
| `pair_4x8_offset` | at most 1.4 mV | 0.978 mV | 1.27 mV | 0.927 mV |
| `mirror_1to1_error` | at most 3.5 % | 2.48 % | 1.96 % | 2.27 % |
| `mirror_1to4_error` | at most 2.8 % | 1.96 % | 1.45 % | 1.87 % |

A sigma from 20 samples scatters by about 16 % of itself, so a simulated figure agrees with the hand figure when it lies within 35 % of it, which still refuses a factor of 2 either way. All four 20-sample figures agree, but the 4x8 pair's lies 30 % above its hand figure and only 10 % under its limit. The 300-sample run puts all four within 9 % of the hand figures, which are slightly high for the mirrors. The 4x8 pair comes out better than the 2x2 pair by 2.95 in the 300-sample run and by 2.27 with 20 samples, against 2.85 by hand. The 1:4 mirror's figure is 0.83 (300 samples) and 0.74 (20 samples) of the 1:1 figure, against 0.79 by hand.

The four rows met their limits with the same figures as the 20-sample column in `signoff run signoff/primitives.toml --only spec` of commit 10f4348 on 2026-12-20.

The 20 sample decks that `signoff sim signoff/primitives.toml BENCH --samples 20 --corner tt` writes were also replayed in ngspice on 2026-12-20, with the four `sg13_lv_nmos` mismatch parameters doubled in a copy of the kit's library. Unchanged, the replay gives the figures of the table. Doubled, it gave 5.78 mV, 2.53 mV, 3.91 % and 2.91 %, so every row fails a doubled mismatch. The margin is thinnest for `mirror_1to4_error`, at 2.91 % against 2.8 %.
