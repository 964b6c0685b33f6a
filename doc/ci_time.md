# CI time

CI must end within 60 minutes on two cores. The times below come from `.ci/run` on a clean clone of commit 6ed1085, held to two cores of an 8-core machine of the project's kind (`taskset -c 0,1`), and from single benches run on the extracted netlist with `signoff sim`, one ngspice run each on a core of its own, on the commits named. Each issue that adds a bench updates this page.

## Measured

| step | wall time | notes |
|---|---|---|
| whole `.ci/run` | 39 min 51 s | 67.9 min of CPU; 49 min 45 s on 65f5a97, the same tests and benches; 73 min 27 s and 124.4 min of CPU on 2bbb7aa, which changed only the lock, the datasheet's generator and texts, so the two cores ran at about half their speed in that run (pytest 539 s, spec 2670 s, faults 1043 s) |
| gm/ID sweeps of SG13G2 (`abbrix gmid`) | 16 s | 14 ngspice runs on 2 workers |
| `abbrix build --kit sg13g2`, sweeps included | 88 s | one confirmation pass of the gain bench, clean and halved, and the layout of the whole slice |
| pytest, all tests | 304 s | 691 tests and two listed misses |
| gain bench, ss_hot_bcs, extracted | 52 s | one core, on 7b65786 |
| powered-down bench, tt, extracted | 51 s | one core, on 7b65786 |
| power-on bench, ss_hot_bcs, extracted | 102 s | one core, on 7b65786; four conversions entered from the far end of the range, each held 5 ns past PD |
| power-on bench, fs_low, extracted | 158 s | one core, on 6a8669b, on the loaded ladder with the array's bias; each measured conversion held 12 ns past PD, so that the bias lines settle |
| energy bench, tt, extracted | 80 s | one core, on the build of f07c215; six conversions back to back at the stretched period of 4.25 ns, 49 to 60 s at the other five corners |
| offset sample, tt, extracted | 55 to 62 s | one core; three steps of two conversions, with the array's load |
| offset sample, ss_hot, extracted | 59 to 64 s | as at tt |
| device-voltage bench, extracted | 50 s | one core, on the shared machine; six conversions at 1.32 V |
| decision bench, tt, extracted | 127 s | one core, on the build of 4dbd2e5 with the step bounded at 20 ps; 24 conversions back to back at the stretched period of 4.58 ns. With a 5 ps step it took 407 s and gave the same decisions |
| power-on bench, tt, extracted | 102 s | one core, on the same build with the step bounded at 20 ps; 277 s with a 5 ps step, and the worst t90 0.02 ns shorter |
| decision bench, tt, schematic | about 25 s | one core; `tests/test_decide.py` runs it twice, as written and with VIN on the wrong side |

The sign-off groups took: lock 0 s, rebuilt 0 s, lef 0 s, drc 126 s, lvs 2 s, pex 2 s, spec 1521 s (seven corners each of the decision, gain, power-on, energy and device-voltage benches and one powered-down run), faults 469 s (four faults, each a patched copy, a new netlist, GDS and LEF, and LVS or one row). The run on 65f5a97 took drc 146 s, spec 1889 s, faults 630 s and pytest 369 s on the same machine, so a run can take a quarter longer than this one. The seventh corner, ss_cold, came with the locked specification on 66a5ccb. On abf1c55, with six corners, spec took 1346 s, faults 388 s and drc 11 s, and the whole run 35 min 45 s. On 13da4a7, the preamplifier alone before the latch and the decision bench, `.ci/run` took 34 min 41 s, with spec 1376 s and faults 414 s, and the power-on bench still stepped at 5 ps. On 7b65786, before the energy and device-voltage benches and the array's load, spec took 544 s and faults 297 s.

The offset sample was timed on commit 13e33bf with `signoff sim signoff/slice_sg13g2.toml offset --corner tt --samples 2 -j 2`, the bench entered in the configuration for the timing only, and likewise at ss_hot. Two samples ran side by side on two cores of the shared machine. A sample is one ngspice run of three transients of 9.5 ns, each a conversion entered from the far end of the range and the measured one. In a run of 53.5 s on its own, the three transients took 17.4, 16.9 and 15.7 s, the start 1.3 s and each `reset` 1.05 s, since a reset loads the circuit again. The same sample on the schematic takes 6.6 s. The extracted netlist has 653 transistor fingers and 347 capacitors against 55 devices, so it is about nine times slower. The ranges above include a second wiring of the bench, in which the other 62 slices reset their gates from an ideal copy of VCM and not from the bias cell's reservoir. We timed both because with the whole array on the reservoir, VCM falls from 0.85 V to 0.49 V at the first power-on and to 0.28 V at the second (schematic, tt), and the preamplifier then hardly amplifies. The second wiring took 61 to 64 s, and the sum below uses 62 s for a sample at every corner.

The preamplifier with its input switches has 55 devices against 37, and its extracted netlist is about half again as slow as the first resized one (gain bench 52 s against 34.7 s). The power-on and decision benches are the longest runs, because the conversion does not fit the period and the benches wait for the plates to return to V0 between conversions. Both bound their step at 20 ps, which cut them to a third and to 40% of their time. The whole slice (the latch and the SR latch beside the preamplifier) made the sign-off run on commit 933faf5 take 856 s of spec and 575 s of faults on four workers, 66.7 minutes of CPU in all.

## Sum for the whole plan

The offset row takes 30 samples at five corners, 150 ngspice runs on each kit. On SG13G2 that is 150 times 62 s, or 155 core-minutes. For SKY130 no slice exists yet, so its sample is an estimate from the SG13G2 one in which only the library load changes. A SKY130 start loads the library for about 11 s, and we take a reset to load it again, as it does on SG13G2. The three loads then cost 33 s in place of 3.4 s, a sample about 92 s and the row about 229 core-minutes. If a reset turned out not to load the library again, the row would still take about 180 core-minutes.

The other rows are those of the earlier estimate, except the bench rows of SG13G2, which are taken at the present cost per conversion. The SKY130 bench rows are still the first release's figures and will grow in the same way, so its sum is a lower bound.

| part | SG13G2, CPU | SKY130, CPU |
|---|---|---|
| build (sweeps, sizing, layout) | 2 min | 3 min (each ngspice start loads the library for about 11 s) |
| drc, lvs, pex, lef, rebuilt of the slice | 1.5 min | 1.5 min (Magic's full DRC as well) |
| decision, gain, power-on, powered-down, energy, kickback at seven corners, rates at three clock rates | about 68 min, of which the benches that run now took 51 to 63 min (spec group on 6ed1085 and 65f5a97, 1521 and 1889 s on two workers, seven corners) | 13.5 min in the first estimate |
| offset, 30 samples at five corners | 155 min, from the measured sample | 229 min, estimated |
| three faults | 7 min, on abf1c55 (four faults) | 2.5 min |
| pytest | 5 min | |
| sum | 239 min | 250 min |

Both kits together take about 489 core-minutes, or about 245 minutes on two cores. The plan does not fit 60 minutes on two cores. The offset row alone takes about 192 minutes on two cores, and its SG13G2 half alone 78 minutes. With the other rows as they are, the 120 core-minutes that two cores give for an hour would leave about 15 for 300 offset samples, about 3 s a sample on either kit. That is half the schematic sample on SG13G2 and below the three library loads of a SKY130 sample, so the offset row needs a much smaller extracted netlist (merged fingers) and a search with fewer loads on SKY130.
