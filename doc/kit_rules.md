# Kit-rule check

The kit's KLayout deck, which `signoff` runs for DRC, lets two kinds of layout error through, so the project checks them itself on every cell. The deck is the one installed under `$PDK_ROOT`, run by KLayout 0.30.8.

| Rule | Layer | Requirement | What the deck does |
|---|---|---|---|
| M1.e, M1.f | Metal1 | 0.22 um beside a line wider than 0.3 um, 0.6 um beside one wider than 10 um, over a parallel run of more than 1 um or 10 um | compares the metal with its own wide part in a shielded check, and the wide part's edge lies on its own metal edge, which shields every pair, so nothing is reported |
| Mn.e, Mn.f | Metal2 to Metal5 | 0.24 um beside a line wider than 0.39 um, 0.6 um beside one wider than 10 um, over a parallel run of more than 1 um or 10 um | as for M1.e |
| LU.b | Activ | every part of an N+ active outside NWell within 20 um of a pSD tie | flags an active only when no part of it reaches a tie grown by 20 um, so a long finger with a tie at one end passes |

The deck's wide-line rules were read in its source. Their miss was seen on M2.e in `hv_nmos_row_2` with the deck as installed, and on the M1.e and M2.e cases of the tests with shielding turned back on in the project's check. The .f rules are built the same way, and no failing case of them was run through the deck.

Run it with

    make rules

which calls `python3 -m lattx.checks.kit_rules build/gds` on every cell of `lattx/cells.py`. It is part of `make check`. You can name cells after the folder to check only those. The rule values come from the kit's `sg13g2_tech_default.json`, the metal layers from the kit's stream map and Activ, pSD and NWell from its layer properties, not from `lattx/kit.py`.

For a wide-line rule the wide part of a metal is the metal opened by half the width, so a line of exactly that width is not wide. The metal is then checked against its wide part for the space, over a projection longer than the run, with shielding off. For LU.b each tie is grown by a 64-sided polygon whose corners lie on the 20 um circle, rounded inwards to the grid. A point up to 24 nm closer than 20 um may therefore fail, but a point beyond it never passes.

Each cell gets one line with its count for every rule, followed by a line for each violation: the space, run and centre of a pair, or the box of the N+ active beyond the reach. The last line reads `kit rules: N of N cells pass` only when every cell passed, and the command then exits with 0. A missing folder, GDS, top cell, rule table, rule or layer, a value that is not a length and a cell name that `lattx/cells.py` does not hold all fail. `tests/test_kit_rules.py` draws its cases in `tests/cases/rule_layouts.py`, including a case just inside and one just past each limit.

## Layouts

The source and drain rails of a transistor row are up to 0.4 um wide and stand 0.24 um apart. The output legs hold a 0.5 um substrate tie column between every two pull-downs, under the vss source strap, because the tap under the vss strap alone is more than 20 um from the far end of their 40 um and 66 um fingers. In the full leg built by `make layout` on 2026-12-24 the N+ active farthest from a tie is the left edge of the first pull-down at x 11.635 um, 9.1 um from the first column at x 20.73 um.

## Faults

Two faults in `signoff/primitives.toml` plant a patch, rebuild the layouts and run `make rules`, which must fail on them. Both were caught in `signoff run signoff/primitives.toml` of 2026-12-24, where the check printed the lines below and make exited with 2.

| Fault | Patch | The check must print |
|---|---|---|
| `rail_space` | `tests/faults/rail_space.patch`: the rails of every transistor row 0.21 um apart | `M2.e: space 0.210 um, run 2.020 um at (1.010, 2.610) um` (`hv_nmos_row_2`) |
| `no_down_ties` | `tests/faults/no_down_ties.patch`: no tie column in the output legs | `LU.b: N+ active beyond 20 um of every tie in (11.635, 190.840; 14.295, 239.450) um` (`output_leg_full`) |
