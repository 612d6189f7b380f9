# Power-down current of the driver

Between pulses `en` is low. The bridge is off and the clamp pair holds both outputs at vdd, so the coil carries no current and only the off devices of the vdd domain hold the full supply. Those are the pull-downs of the 32 legs and one device in each stage of the gate chains, the buffer tree and the level shifters. The re-timer keeps its carrier input stage and its `ena` flip-flop switching at the carrier frequency, and everything else in the vddl domain stands still. The locked specification holds the mean of the vdd and vddl currents in this state to 1 uA (row `powerdown`, with `en` low, the carrier running at 16 MHz and full code).

The driver is not built yet, so its power-down current is added up here from the benches of its parts. The sum is made at ff_hot and ff_cold, the corners at which the parts leak and switch the most. Every measured figure on this page comes from `spec/values.csv` of `signoff run signoff/primitives.toml` in `make check` at commit 118d9f3 on 2026-12-20, which simulates the extracted cells. The legs have 4 slices with 54 um ballasts there. The re-timer, shifter and chain figures are those of the run at commit 190b5bf, and the legs, units and groups leak 3 to 4 % less than with the 6-slice legs of that run.

## Parts

| Part | Count | Row and bench | ff_hot (nA) | ff_cold (nA) |
|---|---|---|---|---|
| group of one with its full unit | 2 | `g1_leakage` of the power-down bench, 20.87 and 0.063 nA each | 41.75 | 0.126 |
| group of two with its units | 1 | interpolated from the groups of one and eight | 41.62 | 0.127 |
| group of four with its units | 1 | interpolated from the groups of one and eight | 83.12 | 0.254 |
| group of eight with its units | 1 | `g8_leakage` of the power-down bench | 166.11 | 0.509 |
| buffer tree | 3 branches | estimated as three `tapered_chain_5`, `chain5_leakage` of the chain bench, 2.28 and 0.035 nA each | 6.83 | 0.104 |
| code-bit shifters | 4 | `ls_unit_leakage` of the level-shifter bench, 5.18 and 0.151 nA each | 20.70 | 0.604 |
| sum without the re-timer | | | 360.14 | 1.724 |
| re-timer, vddl with the carrier held low, including the input stages of the `a`, `b` and `clamp` shifters | 1 | `retimer_static` of the re-timer power-down bench | 84.13 | 2.46 |
| re-timer, vddl added by the carrier at 16 MHz | 1 | `retimer_switching` of the re-timer power-down bench | 46.12 | 27.05 |
| `a`, `b` and `clamp` shifters, vdd | 3 | `retimer_shifters` of the re-timer power-down bench | 7.75 | 0.30 |
| driver | | | 498.14 | 31.53 |

The sums are taken from the unrounded figures. The driver comes to 0.498 uA at ff_hot and 0.032 uA at ff_cold, against the 1 uA of the `powerdown` row. The re-timer takes 0.138 uA of it at ff_hot, and the carrier's share of that is 0.046 uA.

## Against the budget

The power-down budget of the lattx architecture (section Power-down) splits the 1 uA into five lines. The bridge line is the leakage of the 32 legs, taken as 32 times `leg_full_leakage` of the output-leg bench (7.90 nA at ff_hot, 0.0004 nA at ff_cold). The gate chains are the group-driver stages and the last stages in the units, and their share is the group figures less the legs.

| Budget line | Budget (uA) | ff_hot (uA) | ff_cold (uA) |
|---|---|---|---|
| bridge pull-downs | 0.35 | 0.253 | 0.000 |
| chains, buffer tree and level shifters | 0.15 | 0.115 | 0.002 |
| re-timer, clock gate and code inputs, static | 0.15 | 0.084 | 0.002 |
| carrier input stage and the ungated `ena` flip-flop, switching at 16 MHz | 0.2 | 0.046 | 0.027 |
| margin | 0.15 | 0.502 left | 0.968 left |
| sum | 1.0 | 0.498 | 0.032 |

At ff_hot the second line holds 79.65 nA of chains, 6.83 nA of buffer tree, 20.70 nA of code-bit shifters and 7.75 nA of the `a`, `b` and `clamp` shifters' vdd current, 0.115 uA in all. The code-bit shifters are counted whole in that line, because their bench gives vdd and vddl together, so the code inputs of the third line are already in it.

## How the sum is made

Each figure of the power-down bench is the current of one vdd source that feeds a group driver and all of its units, with `clamp` and `sel` high and both phases low, as at full code in power-down. It therefore contains the units' legs and last chain stages, and neither is added again. Both groups of one use the `g1_leakage` figure, because the always-selected group and the `code[0]` group are the same cells and both have `sel` high. The groups of two and four are not drawn. Their figures are interpolated linearly in the number of units between the measured groups, `g(n) = g1 + (n - 1) (g8 - g1) / 7`, which is exact for a fixed part plus a part for each unit. The two measured groups differ by only 0.5 % per unit (20.87 and 20.76 nA at ff_hot), so interpolating the figure per unit instead would change the sum by 0.3 nA.

The quarter unit, the quarter leg and the two tapered chains are test cells and are not in the driver, so their figures are not added. The leg figure only splits the group figures into the bridge and chain lines. The leg bench holds a leg in the state it has inside a powered-down unit (pull-up gate at vdd, pull-down and clamp gates at vss), and the split assumes that the leg leaks alike inside the unit and alone. At ff_hot that gives 5.06 nA of chains for the group of one and 4.95 nA per unit for the group of eight.

The `a`, `b` and `clamp` shifters are counted in the re-timer rows. The re-timer power-down bench holds them on its own vddl and vdd sources, so their vddl input stages are inside `retimer_static` and their vdd current is `retimer_shifters`. Their stand-alone rows (`ls_4x_leakage` 7.72 nA and `ls_4x_high_leakage` 10.66 nA at ff_hot) are therefore not added.

## What is estimated

The buffer tree is not drawn. It is counted as three branches, one each for `a`, `b` and `clamp`, each with the leakage of `tapered_chain_5`. That chain drives the pull-down gates of two full legs (1,056 um of gate, after Output stage sizing, section Chosen leg), about four times the 256 um of gate that the `a` inputs of the five group drivers present together, so the estimate should be on the high side. The chain bench idles the chain with its input high, which is the idle level of `clamp` but not of `a` and `b`. The code bits are taken to run straight from their shifters to the `sel` inputs, with no buffer of their own.

The group drivers of two and four units are not drawn, and their figures are the interpolation above.

The level-shifter bench idles the code-bit shifters with their input low, while at full code every code bit is high, and no bench holds that state. Its figure also contains the off device of the bench's load stage (PMOS 8 um, NMOS 4 um on the shifter's own vdd source), which the driver does not have.

At ff_cold a leg leaks about as little as the operating point resolves. The quarter leg reads -0.0001 nA there, and at ss_cold the full leg, the quarter leg, the group of one and the quarter unit read -0.0001 to -0.0003 nA, so the ff_cold bridge line is zero within that resolution.
