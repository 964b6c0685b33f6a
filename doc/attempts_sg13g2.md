## Attempts on the power-on and energy rows

Neither row holds in this topology so far. Three attempts are made on both, each with a different lever, and each is recorded here with its sizing, its figures at the worst corner and what limited it.

### Attempt 1: speed-first sizing

The preamplifier was resized with its input switches, the plate reset through V0 and the equalizers. The currents were chosen for settling, not from a share of the energy row, and a search on the gm/ID tables looked for the shortest conversion among the sizings that pass every check that stops the build.

| choice | value |
|---|---|
| tail and stage-2 current at tt | 516 uA and 176 uA |
| gm/ID of the pair, stage-1 loads, stage-2 loads, tail | 11, 13.3, 6.75, 19 |
| M1, M3 | 19.1 um and 19.0 um at 0.13 um |
| load ratios r1, r2 | 0.891, 0.755 |
| CIN, COUT | 180 fF, 25 fF |
| SZ, V0 switch (PMOS) | 15.0 um, 76.8 um |
| tap switch, VIN switch (NMOS / PMOS) | 22.8 / 52.9 um, 15.0 / 34.9 um |
| equalizers EQX, EQP | 8 um, 4 um |

The figures below come from the run of `signoff run signoff/slice_sg13g2.toml` on commit 12fee91, on the extracted netlist, and from the sizing report of that commit.

| figure | value | row |
|---|---|---|
| power-on time, worst corner (fs_low) | 4.08 ns | at most 0.4 ns |
| power-on time, other corners | 3.71 to 4.06 ns | |
| gain, worst corner (ss_hot_bcs) | 24.92 dB | at least 24 dB |
| energy at tt, predicted with every gate charge at VDD | 4.80 pJ (static 2.71, VCM recharge 0.44, stage nodes 0.29, switch and inverter gates 1.36) | at most 1.5 pJ |
| end of the conversion, predicted | 4.25 ns | 1.8 ns (10% spare in 2 ns) |

The first release, sized for energy without the input switches, predicted 1.675 ns to 90% and 3.91 pJ, and fitted the period exactly.

What limited it:

- CIN. With CIN at 100 fF or less, no sizing held the gain row at ss_hot_bcs, the caught fault and the offset-range check together. The small divider asks for more stage gain, and four sigma of the raw offset times that gain leaves the linear range of stage 2. CIN of about 180 fF makes the reset loop slow.
- The plate reset. Auto-zero may end only when both plates are on their taps and both gates on VCM. The loop of SZ, CIN, the tap switch and the 250 ohm tap has a time constant of about (R_SZ + R_switch + 250 ohm) times CIN, and the plates at thresholds 1 and 63 must settle a 0.49 V step. A wider switch brings its own junction onto the plate. AZE falls at 2.05 ns, almost two thirds of the way to LAT at 3.21 ns.
- The amplify settling. The two stages take about 1 ns to 90% at ss_hot_bcs (time constants of 303 and 208 ps), because the stage-1 loads and M3 must stay near gm/ID 13 for the headroom of M1 at 1.08 V.
- The return of the plates. When S1 pulls a gate down, CIN kicks its plate by most of the gate's fall. The V0 switch needs about 1 ns to bring it back, and a plate that is not back lifts its gate differently from the other half. In the first run of this attempt the power-on bench then saw conversions that started from the bottom of the range amplify the wrong way.
- The energy is the static current over the long on-time, plus the gates of wide plate switches and their drivers.

The power-on bench also shows what the offset bench will have to judge. The final value after 3.9 mV at the input depends on the conversion before it, from 14.0 dB of apparent gain at fs_low after a conversion at the bottom of the range to 32.8 dB after one at the top. That is several mV at the input. Y ends auto-zero 9.5 to 12 mV from its static level, where the plan asks for 10 mV.

Attempts 2 (the headroom budget: tail and pair inversion, load density and the split of gain between the stages) and 3 (one change of structure within the topology) are not made yet.
