# Buffer tree

The buffer tree carries `a`, `b`, `clamp` and the four code bits from their level shifters to the five group drivers, all in the vdd domain. The groups hold 1, 1, 2, 4 and 8 units. The first group is always selected, so its `sel` input is tied to vdd in the driver, and code bit `i` selects group `i + 1`.

| Port | Direction | Function |
|---|---|---|
| `a`, `b`, `clamp` | in | from the 4x shifters |
| `code0` to `code3` | in | from the unit shifters |
| `a0` to `a4`, `b0` to `b4`, `clamp0` to `clamp4` | out | to group driver 0 to 4 |
| `sel1` to `sel4` | out | to the `sel` input of group driver 1 to 4 |
| `vdd`, `vss` | supply | |

## Stages

Each of `a`, `b` and `clamp` has one trunk inverter and five branch inverters, one for each group driver. A branch is sized per unit of its group, as the group drivers are, so that every branch sees the same load per unit of width and the five outputs switch together. The sizes are listed once, in `lattx/tables/stages.py`.

| Stage | PMOS (um, per unit for a branch) | NMOS (um, per unit for a branch) |
|---|---|---|
| trunk of `a` and `b` | 16, L 0.4 | 4, L 0.6 |
| branch of `a` and `b` | 2, L 1.0 | 4, L 0.45 |
| trunk of `clamp` | 6, L 1.0 | 8, L 0.45 |
| branch of `clamp` | 8, L 0.4 | 2, L 0.6 |
| both stages of a code bit | 2, L 1.0 | 1, L 0.6 |

The tree is skewed for power-down like the gate chains. While idle, `a` and `b` are low and `clamp` is high, and in every stage the device that is off holds the full supply. That device is long and narrow, and it only drives the edge that starts a burst. The device that is on while idle is short and wide and drives the edge back to idle, which is the one the turn-off budget counts. The code bits are static and may idle either way, so both devices of their two stages are long and narrow.

The layout is one row of 26 stages over a substrate tap row and under a well tap row, drawn by the same code as the group drivers. Its outline is 69.8 um by 70.8 um, as `make layout` printed it on 2026-12-20.

## Rows

The tree bench (`benches/tree.sp`) feeds the tree from the `level_shifter_4x` cells of `a` and `b` and the `level_shifter_4x_high` cell of `clamp`, driven from vddl, and loads it with the five group drivers of 1, 1, 2, 4 and 8 units. The code bits are held high at vdd, and the group drivers' outputs drive nothing. The tree has a supply of its own. The bench reads the leakage from two operating points, at code 15 and at code 0, and then runs a 16 MHz burst of two cycles.

| Row | Figure | Limit | Basis |
|---|---|---|---|
| `tree_turnoff` | largest delay from a tree input to a tree output at half vdd, over the edges that return `a`, `b` and `clamp` to idle at the closing edge | at most 1 ns | the tree's share of the turn-off budget's 3 ns for tree, group driver and last stage |
| `tree_skew` | largest spread of one edge's delay over the five outputs of one signal, both edges | at most 0.1 ns | half the gap allowed, as for the group drivers |
| `tree_leakage` | tree supply current in power-down, the larger of code 15 and code 0 | at most 15 nA | a tenth of the power-down budget's 0.15 uA line for chains, buffer tree and level shifters |

The 3 ns line of the turn-off budget is split into 1 ns for the tree and 2 ns for the group driver and the last stage. The group and quarter-unit turn-off rows therefore allow 3 ns from the group input to the last bridge device off (2 ns and the bridge's 1 ns), and their quiet rows 5 ns (2 + 1 + 1.3 + 0.7 ns).

## Results

| Corner | Turn-off (ns) | Opening edge (ns) | Skew (ns) | Leakage (nA) |
|---|---|---|---|---|
| tt | 0.212 | 1.286 | 0.016 | 0.006 |
| ss_hot | 0.323 | 1.945 | 0.030 | 0.92 |
| ss_cold | 0.248 | 1.285 | 0.026 | 0.0001 |
| ff_hot | 0.206 | 1.460 | 0.028 | 3.97 |
| ff_cold | 0.157 | 0.944 | 0.011 | 0.042 |

These figures come from `signoff run signoff/primitives.toml` on the extracted cells on 2026-12-20, in the working tree that was committed as 0e5ff5c (spec 134 of 134 met). The turn-off, skew and leakage columns are its rows. The opening edge is the largest delay of the edges that leave idle (`a` and `b` rising, `clamp` falling), which the bench prints without a row. It was read from the logs of `signoff sim signoff/primitives.toml tree` on the same cells, whose turn-off, skew and leakage figures equal the sign-off run's. The `clamp` opening edge is the slowest, because it passes the weak PMOS of the trunk and the weak NMOS of the branch. It only delays the start of a burst, which the turn-on row allows two periods. The `a` and `b` opening edges take 0.57 to 1.16 ns against 0.15 to 0.32 ns for their return, so each half-cycle reaches the group drivers up to 0.84 ns shorter than it left the shifters (ss_hot), 2.7 % of the 16 MHz half-period.

At ss_cold the tree takes 0.248 ns and the group of eight 0.66 ns from its input to the last bridge device off, so the path from the shifter output to the bridge takes about 0.9 ns of the budget's 4 ns for the tree, the group driver, the last stage and the bridge.

The leakage is the same at code 15 and code 0 to the bench's resolution, because each code stage holds one long 1 or 2 um device off whichever way it idles. An earlier run of the bench kept the `rshunt` option of the group bench, whose 1e12 ohm from every node to ground added about 0.5 nA at every corner, so the tree bench leaves it out.
