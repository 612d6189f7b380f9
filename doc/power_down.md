# Power-down current of the driver

Between pulses `en` is low. The bridge is off and the clamp pair holds both outputs at vdd, so the coil carries no current and only the off devices of the vdd domain hold the full supply. Those are the pull-downs of the 32 legs and one device in each stage of the gate chains, the buffer tree and the level shifters. The re-timer keeps its carrier input stage and its `ena` flip-flop switching at the carrier frequency, and everything else in the vddl domain stands still. The locked specification holds the mean of the vdd and vddl currents in this state to 1 uA (row `powerdown`, with `en` low, the carrier running at 16 MHz and full code).

The driver is not built yet, so its power-down current is added up here from the benches of its parts. The sum is made at ff_hot and ff_cold, the corners at which the parts leak and switch the most. The group, unit and buffer-tree figures on this page come from `spec/values.csv` of `signoff run signoff/primitives.toml` on 2026-12-20 in the working tree that was committed as 0e5ff5c, which simulates the extracted cells with the 4-slice legs and 54 um ballasts. The re-timer, shifter and leg figures are those of the run at commit 190b5bf and were the same in that run.

## Parts

| Part | Count | Row and bench | ff_hot (nA) | ff_cold (nA) |
|---|---|---|---|---|
| group of one with its full unit | 2 | `g1_leakage` of the power-down bench, 20.95 and 0.063 nA each | 41.91 | 0.127 |
| group of two with its units | 1 | `g2_leakage` of the power-down bench | 41.76 | 0.127 |
| group of four with its units | 1 | `g4_leakage` of the power-down bench | 83.38 | 0.255 |
| group of eight with its units | 1 | `g8_leakage` of the power-down bench | 166.60 | 0.516 |
| buffer tree | 1 | `tree_leakage` of the tree bench | 3.97 | 0.042 |
| code-bit shifters | 4 | `ls_unit_leakage` of the level-shifter bench, 5.18 and 0.151 nA each | 20.70 | 0.604 |
| sum without the re-timer | | | 358.31 | 1.671 |
| re-timer, vddl with the carrier held low, including the input stages of the `a`, `b` and `clamp` shifters | 1 | `retimer_static` of the re-timer power-down bench | 84.13 | 2.46 |
| re-timer, vddl added by the carrier at 16 MHz | 1 | `retimer_switching` of the re-timer power-down bench | 46.12 | 27.05 |
| `a`, `b` and `clamp` shifters, vdd | 3 | `retimer_shifters` of the re-timer power-down bench | 7.75 | 0.30 |
| driver | | | 496.32 | 31.48 |

The sums are taken from the unrounded figures. The driver comes to 0.496 uA at ff_hot and 0.031 uA at ff_cold, against the 1 uA of the `powerdown` row. The re-timer takes 0.138 uA of it at ff_hot, and the carrier's share of that is 0.046 uA.

## Against the budget

The power-down budget of the lattx architecture (section Power-down) splits the 1 uA into five lines. The bridge line is the leakage of the 32 legs, taken as 32 times `leg_full_leakage` of the output-leg bench (7.90 nA at ff_hot, 0.0004 nA at ff_cold). The gate chains are the group-driver stages and the last stages in the units, and their share is the group figures less the legs.

| Budget line | Budget (uA) | ff_hot (uA) | ff_cold (uA) |
|---|---|---|---|
| bridge pull-downs | 0.35 | 0.253 | 0.000 |
| chains, buffer tree and level shifters | 0.15 | 0.113 | 0.002 |
| re-timer, clock gate and code inputs, static | 0.15 | 0.084 | 0.002 |
| carrier input stage and the ungated `ena` flip-flop, switching at 16 MHz | 0.2 | 0.046 | 0.027 |
| margin | 0.15 | 0.504 left | 0.969 left |
| sum | 1.0 | 0.496 | 0.031 |

At ff_hot the second line holds 80.68 nA of chains, 3.97 nA of buffer tree, 20.70 nA of code-bit shifters and 7.75 nA of the `a`, `b` and `clamp` shifters' vdd current, 0.113 uA in all. The tree's own row allows it 15 nA, a tenth of the line. The code-bit shifters are counted whole in that line, because their bench gives vdd and vddl together, so the code inputs of the third line are already in it.

## How the sum is made

Each figure of the power-down bench is the current of one vdd source that feeds a group driver and all of its units, with `clamp` and `sel` high and both phases low, as at full code in power-down. It therefore contains the units' legs and last chain stages, and neither is added again. Both groups of one use the `g1_leakage` figure, because the always-selected group and the `code[0]` group are the same cells and both have `sel` high. The groups of two and four were interpolated from the groups of one and eight before they were drawn (41.62 and 83.12 nA at ff_hot), and they measure 0.3 % more.

The quarter unit, the quarter leg and the two tapered chains are test cells and are not in the driver, so their figures are not added. The leg figure only splits the group figures into the bridge and chain lines. The leg bench holds a leg in the state it has inside a powered-down unit (pull-up gate at vdd, pull-down and clamp gates at vss), and the split assumes that the leg leaks alike inside the unit and alone. At ff_hot that gives 5.14 nA of chains for the group of one and 5.01 nA per unit for the group of eight.

The `a`, `b` and `clamp` shifters are counted in the re-timer rows. The re-timer power-down bench holds them on its own vddl and vdd sources, so their vddl input stages are inside `retimer_static` and their vdd current is `retimer_shifters`. Their stand-alone rows (`ls_4x_leakage` 7.72 nA and `ls_4x_high_leakage` 10.66 nA at ff_hot) are therefore not added.

## What is estimated

The buffer tree was counted as three `tapered_chain_5` (6.83 nA at ff_hot) before it was drawn. Its bench now gives 3.97 nA, the larger of code 15 and code 0, with its code-bit buffers in it.

The level-shifter bench idles the code-bit shifters with their input low, while at full code every code bit is high, and no bench holds that state. Its figure also contains the off device of the bench's load stage (PMOS 8 um, NMOS 4 um on the shifter's own vdd source), which the driver does not have.

At ff_cold a leg leaks about as little as the operating point resolves. The quarter leg reads -0.0001 nA there, and at ss_cold the full leg, the quarter leg, the group of one and the quarter unit read -0.0001 to -0.0003 nA, so the ff_cold bridge line is zero within that resolution.
