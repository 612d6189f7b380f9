# Tap rows and guard rings

## Tap rows

A tap row is one kit tap PCell with a single line of contacts under a supply strap. The substrate row is a `ptap1` on vss and the well row an `ntap1` on vdd, drawn as wide as its contacts at their 0.34 um pitch. The `ptap1` is 0.46 um tall, the least height that holds one line of contacts. The `ntap1` is 0.52 um tall, because its PCell also draws nBuLay 0.24 um around the active and nBuLay must be at least 1 um wide. A Via1 array joins the tap's Metal1 to a 0.5 um Metal2 strap, which carries the supply pin and overhangs the tap metal by 0.1 um at each end.

| Cell | Tap | Contacts | Supply | Size (um) |
|---|---|---|---|---|
| `substrate_tap_row_4` | `ptap1` 1.36 x 0.46 um | 4 | vss | 1.42 x 0.52 |
| `substrate_tap_row_32` | `ptap1` 10.88 x 0.46 um | 32 | vss | 10.94 x 0.52 |
| `well_tap_row_4` | `ntap1` 1.36 x 0.52 um | 4 | vdd | 1.84 x 1.00 |
| `well_tap_row_32` | `ntap1` 10.88 x 0.52 um | 32 | vdd | 11.36 x 1.00 |

## Guard rings

A guard ring is a closed tap loop of 0.4 um around a hole whose lower-left corner lies at the cell's origin. The kit's tap PCells draw rectangles only, so `lattx/primitives/taps.py` draws the ring from shapes, as four sides of Activ and of Metal1 that abut at the corners. The substrate ring is p+ (pSD 0.03 um beyond the active) and ties the substrate to vss. The N-well ring is n+ in an NWell that extends 0.24 um beyond the ring and covers the hole, so that the PMOS devices placed inside share the ring's well, and it ties that well to vdd. Contacts run along the middle of the ring with one in every corner, and those between two corners are spread evenly, 0.18 to 0.19 um apart at the sizes below. The supply pin lies on the bottom side's Metal1.

| Cell | Hole (um) | Kind | Supply | Size (um) |
|---|---|---|---|---|
| `substrate_guard_ring_10x10` | 10 x 10 | p+ in the substrate | vss | 10.86 x 10.86 |
| `substrate_guard_ring_60x30` | 60 x 30 | p+ in the substrate | vss | 60.86 x 30.86 |
| `nwell_guard_ring_10x10` | 10 x 10 | n+ in N-well | vdd | 11.28 x 11.28 |
| `nwell_guard_ring_60x30` | 60 x 30 | n+ in N-well | vdd | 61.28 x 31.28 |

The sizes are the outlines printed by the generator on 2026-12-20 (`klayout -zz -r lattx/generate.py` for these eight cells). All eight cells pass DRC and pex in `signoff run signoff/primitives.toml` of commit c714a1a on 2026-12-20, and their LVS items stand open for the reason below. Each has an xschem schematic and symbol that hold its supply port and, for a tap row, the kit's tap device.

## Guard-ring check

signoff's LVS cannot judge these cells. In an analog configuration it refuses a schematic without a device, and it counts the kit's `ptap1` and `ntap1` as wires, so a tap row or a ring holds none. The LVS items of the eight cells therefore stand in `signoff/pending` with a reason that begins with 'tool:', and the project's own check judges them in their place.

    make rings

runs `python3 -m lattx.checks.guard_ring lattx/checks/rings.toml` on the built layouts. The list names each ring with its GDS, top cell, kind (`substrate` or `nwell`), supply and a point in its hole, and each tap row with its number of contacts. For every ring the check confirms that:

- the ring diffusion of its kind (Activ and pSD outside NWell, or Activ inside NWell without pSD) around the point is one closed Manhattan loop of one width with exactly one hole, and the point lies in the hole;
- contacts and the Metal1 on them cover the loop's centre line with no gap longer than the contact pitch of 0.34 um;
- the ring's Metal1 reaches, through the vias and metals up to TopMetal1, a label of its own supply and none of another supply in the list.

For a tap row it counts the contacts on the diffusion of its kind, requires Metal1 over every one of them and follows that metal to the supply label in the same way. The check fails on a missing or unreadable GDS, a missing cell or ring, a layer that is not in the kit's layer table, an unknown kind and a malformed list, and it ends with the line `guard rings: N of N pass` only when everything passed.

| Cell | Loop (um) | Largest contact gap (um) | Largest Metal1 gap (um) | Labels reached |
|---|---|---|---|---|
| `substrate_guard_ring_10x10` | 41.6 | 0.190 | 0 | vss |
| `substrate_guard_ring_60x30` | 181.6 | 0.185 | 0 | vss |
| `nwell_guard_ring_10x10` | 41.6 | 0.190 | 0 | vdd |
| `nwell_guard_ring_60x30` | 181.6 | 0.185 | 0 | vdd |

These figures are from `make rings` of 2026-12-20, which also found 4 and 32 contacts on the tap rows and their own supply on each. The tests in `tests/test_guard_ring.py` draw their layouts with `tests/cases/ring_layouts.py`. They hold contact and Metal1 gaps of 0.345 um, which fail, and 0.335 um, which pass, a cut diffusion, a wrong and a shorted supply, two rings with unequal gaps in both orders, a missing and a garbled GDS, an unknown layer and tap rows with one contact more and one less. Their hand figure is a 10 um ring with one contact taken out of the middle of a side, whose gap of 0.52 um (twice the 0.18 um space and one 0.16 um contact) the check must report within 5 nm.

The check measures a contact by the nearest point of the centre line, so a contact drawn off the middle of a wide ring near a corner can stand further from its neighbour than the reported gap, by up to about the ring width. Any Metal1 on the ring's contacts counts as covering its stretch of the centre line, even where it is narrower than the ring. The connection to the label is followed through the metal stack only, not through diffusion, poly or the wells.

## Open-ring fault

`tests/faults/open_ring.patch` cuts the right side of `substrate_guard_ring_60x30` by one contact pitch, through its diffusion, pSD, Metal1 and contacts. The `open_ring` fault in `signoff/primitives.toml` plants it, rebuilds the layouts and runs `make rings`, which must fail on that ring. It did in the same sign-off run, where the check printed `failed substrate_guard_ring_60x30`. On the patched layout the check reports that no closed substrate diffusion loop lies around the point and that the diffusion that spans it is open.
