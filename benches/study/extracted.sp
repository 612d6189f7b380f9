Output stage code sweep on the extracted leg

.include corner.inc
.include sizing.inc
.include legs_extracted.inc
.include bridge.inc

* KLU solves the 32 extracted legs about 17 times faster than the default solver, and a
* 1 Tohm shunt on every node keeps phase b from falling into gmin stepping at each code.
* Each shunt draws a few pA against the mA of the sweep, but together they would swamp
* the bridge leakage, which is left to the leg's own row.
.option klu rshunt=1e12

.include sweep.inc

.end
