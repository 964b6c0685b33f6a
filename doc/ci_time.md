# CI time

CI must end within 60 minutes on two cores. The times below come from `.ci/run` on a clean clone of commit 7b65786, held to two cores of an 8-core machine of the project's kind (`taskset -c 0,1`), and from single benches run on the extracted netlist of that build with `signoff sim`, one ngspice run each on a core of its own. Each issue that adds a bench updates this page.

## Measured

| step | wall time | notes |
|---|---|---|
| whole `.ci/run` | 17 min 6 s | 27.4 min of CPU |
| gm/ID sweeps of SG13G2 (`abbrix gmid`) | 16 s | 14 ngspice runs on 2 workers |
| `abbrix build --kit sg13g2`, sweeps included | 48 s | one confirmation pass of the gain bench, clean and halved |
| pytest, all tests | 130 s | 424 tests |
| gain bench, ss_hot_bcs, extracted | 52 s | one core |
| powered-down bench, tt, extracted | 51 s | one core |
| power-on bench, ss_hot_bcs, extracted | 102 s | one core; four conversions entered from the far end of the range, each held 5 ns past PD |
| energy bench, tt, extracted | 80 s | one core, on the build of f07c215; six conversions back to back at the stretched period of 4.25 ns, 49 to 60 s at the other five corners |

The sign-off groups took: lock 0 s, rebuilt 0 s, drc 70 s, lvs 2 s, pex 2 s, spec 544 s (six gain corners, one powered-down run and six power-on corners), faults 297 s (four faults, each a patched copy, a new netlist and GDS, and LVS or one row).

The preamplifier with its input switches has 55 devices against 37, and its extracted netlist is about half again as slow as the first resized one (gain bench 52 s against 34.7 s). The power-on bench is the longest run, because the conversion does not fit the period and the bench waits for the plates to return to V0 between conversions.

## Sum for the whole plan

The remaining rows were estimated from the extracted gain bench of the first release (about 11 s for three conversions of 6 ns) on the whole slice, which has about twice the devices of the preamplifier. With the preamplifier of this issue the same bench takes 52 s, so the bench rows and the offset row would cost about five times that estimate. The plan does not fit 60 minutes on two cores with extracted netlists of this size, and the timed offset sample of the array issue must settle it, by a smaller extracted netlist (merged fingers), a cheaper search, or both. The offset row dominates: 30 samples at five corners, each one ngspice run of a few conversions.

| part | SG13G2, CPU | SKY130, CPU |
|---|---|---|
| build (sweeps, sizing, layout) | 1 min | 3 min (each ngspice start loads the library for about 11 s) |
| drc, lvs, pex, lef, rebuilt of the slice | 1.5 min | 1.5 min (Magic's full DRC as well) |
| decision, gain, power-on, powered-down, energy, kickback at five corners | 7 min in the estimate, about 18 min spent on three of them now | 12 min |
| rates at three clock rates | 1 min | 1.5 min |
| offset, 30 samples at five corners | 12 min in the estimate | 18 min |
| three faults | 5 min | 2.5 min |
| pytest | 2 min | |

With the SG13G2 rows as they are measured now, the spec group alone would take about 50 core-minutes once the decision, energy and kickback benches join at the same cost per conversion, before any offset sample.
