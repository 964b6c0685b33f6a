# CI time

CI must end within 60 minutes on two cores. The times below come from `.ci/run` on a clean clone of commit 8fd9529, held to two cores of an 8-core machine of the project's kind (`taskset -c 0,1`), and from single benches run on that clone's build, one ngspice run each. Each issue that adds a bench updates this page.

## Measured

| step | wall time | notes |
|---|---|---|
| whole `.ci/run` | 8 min 10 s | 11.7 min of CPU |
| gm/ID sweeps of SG13G2 (`abbrix gmid`) | 14 s | 14 ngspice runs on 2 workers, VSB now swept to 1.35 V |
| `abbrix build --kit sg13g2`, sweeps included | 40 s | one confirmation pass of the gain bench, clean and halved |
| pytest, all tests | 90 s | 319 tests |
| gain bench, ss_hot_bcs, sized schematic | 2.7 s | one core |
| gain bench, ss_hot_bcs, extracted | 34.7 s | one core |
| powered-down bench, tt, sized schematic | 2.6 s | one core |
| powered-down bench, tt, extracted | 26.8 s | one core |

The sign-off groups took: lock 0 s, rebuilt 0 s, drc 48 s, lvs 1 s, pex 1 s, spec 150 s (six gain corners and one powered-down run), faults 203 s (four faults, each a patched copy, a new netlist and GDS, and LVS or one row).

The extracted benches take about three times as long as on the first release (10.9 s and 8.9 s). The resized preamplifier has about three times the device width, and its extraction holds 550 devices, one a finger.

## Sum for the whole plan

The remaining rows were estimated from the extracted gain bench of the first release (about 11 s for three conversions of 6 ns) on the whole slice, which has about twice the devices of the preamplifier. The table below still holds that estimate. With the resized preamplifier the same bench takes 35 s, so the bench rows and the offset row would cost about three times as much, about 65 core-minutes for SG13G2 alone, and the plan no longer fits 60 minutes on two cores. The timed offset sample of the array issue must settle it, by a smaller extracted netlist (merged fingers) or a cheaper search. The offset row dominates: 30 samples, each one ngspice run of about ten bisection steps of a pre-roll and a conversion.

| part | SG13G2, CPU | SKY130, CPU |
|---|---|---|
| build (sweeps, sizing, layout) | 0.5 min | 3 min (each ngspice start loads the library for about 11 s) |
| drc, lvs, pex, lef, rebuilt of the slice | 0.5 min | 1.5 min (Magic's full DRC as well) |
| decision, gain, power-on, powered-down, energy, kickback at five corners | 7 min | 12 min |
| rates at three clock rates | 1 min | 1.5 min |
| offset, 30 samples | 12 min | 18 min |
| three faults | 1.5 min | 2.5 min |
| pytest | 2 min | |
| total | 24.5 min | 38.5 min |

That is about 63 core-minutes, or about 32 minutes of wall time on two cores with both kits' runs in parallel, plus about 2 minutes to install. The budget holds with no corner or sample dropped, as long as each mismatch sample stays one ngspice run with the bisection inside it.
