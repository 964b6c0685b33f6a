# CI time

CI must end within 60 minutes on two cores. The times below were taken on the SG13G2 preamplifier with `make test` parts run one by one on an 8-core machine of the project's kind, and the sum for the whole plan is scaled from them. Each issue that adds a bench updates this page.

## Measured

| step | wall time | notes |
|---|---|---|
| gm/ID sweeps of SG13G2 (`abbrix gmid`) | 5 s | 14 ngspice runs, 3 workers; reused when the tables are current |
| `abbrix build --kit sg13g2` with current tables | 16 s | sizing about 8 s, one or two confirmation runs of the gain bench, layout 1 s |
| gain bench, one corner, sized schematic | 2.8 s | ss_hot |
| gain bench, one corner, extracted | 10.9 s | ss_hot, from the run folder of `signoff run` |
| powered-down bench, tt, sized schematic | 2.4 s | |
| powered-down bench, tt, extracted | 8.9 s | |
| pytest, all tests | 51 s | 186 tests, in a run of `.ci/run` on a clean clone |
| `signoff run signoff/slice_sg13g2.toml` | 50 s | 146 s of CPU |

The sign-off groups of that run took: lock 0 s, drc 5 s, lvs 1 s, pex 1 s, rebuilt 0 s, spec 14 s (five gain corners and one powered-down run in parallel), faults 35 s (three faults, each a patched copy, a new netlist and GDS, and LVS or one row).

## Sum for the whole plan

The remaining rows are estimated from the extracted gain bench (about 11 s for three conversions of 6 ns) on the whole slice, which has about twice the devices of the preamplifier. The offset row dominates: 30 samples, each one ngspice run of about ten bisection steps of a pre-roll and a conversion.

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
