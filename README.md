# abbrix

abbrix sizes and draws the front of an ADC-based wireline receiver on open PDKs. The first block is the comparator slice of a 6-bit flash ADC, built on the power-on/off scheme of "A Power Scalable 6-bit 1.2GS/s Flash ADC with Power on/off Track-and-Hold and Preamplifier" (Section III.B). This release holds the whole slice (`comparator_slice`) on IHP SG13G2 at 1.2 V and 500 MS/s: the two-stage auto-zeroed preamplifier with its input switches, the StrongARM latch and the NAND SR latch that holds Q. The SKY130 kit is still open, and `signoff/pending` lists it with every figure not met yet.

abbrix measures its own gm/ID tables in ngspice, sizes the slice and its bias cell on them, confirms the gain by a simulation of the sized schematic, and writes the SPICE netlists, the phase times, the GDS and the LEF. The design is described in `doc/`.

## On a fresh machine

Set up and build every view of every implemented kit:

    python3 -m pip install -e '.[test]' && make

Pass the tests (pytest, then sign-off of each kit):

    make test

`make` runs `python3 -m abbrix build --kit sg13g2`, which prints how many ngspice runs the gm/ID sweeps made and how long they took, then the sized figures and the files it wrote. `doc/ci_time.md` gives the time of each step of `.ci/run` on a clean clone held to two cores. When the tables in `build/` are still current they are reused, with no ngspice run. `make update-views` copies the small views of a build (netlists, the LEF and the sizing report) to `views/`, where they are committed and held against every new build.

## Needed tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off. Its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. |
| ngspice 45 | gm/ID sweeps, the confirmation of the gain, and every bench |
| Magic and Netgen | extraction and LVS, called by `signoff` |
| KLayout and its Python module `klayout.db` | our layout generators, and the kit's DRC deck |
| the IHP SG13G2 PDK under `PDK_ROOT` | models and rules |

`.ci/run` installs Debian's `ngspice`, `magic` and `netgen-lvs` where the machine lacks them. Those are older releases than the ones this project was run with, and they are the nearest that Debian serves.

## Commands

| command | does |
|---|---|
| `abbrix gmid --kit K` | the gm/ID tables in `build/K/gmid.npz` |
| `abbrix size --kit K` | the sizing (`build/K/sizing.json`), its report and the netlists, without layout; it removes the GDS of an earlier sizing |
| `abbrix views --kit K` | netlists, phase times, GDS and LEF from the saved sizing, with no new sizing |
| `abbrix build --kit K` | all of the above |

## Benches

Every bench in `benches/` drives the phases through inverters of kit transistors and runs the bias cell (`comparator_bias`) from its own supply. The bias cell carries the reset charge of the other 62 slices of the array through the fixture `array_load`, which abbrix writes into `build/K/bench_cells.spice` with the 64-segment reference ladder. The decision, power-on and energy benches take VREF and VREFD from the ladder's taps.

| bench | prints |
|---|---|
| decide | wrong decisions and decisions judged, with VIN 3.9 mV above and below thresholds 1, 32 and 63, each after a conversion at either end of the range |
| gain | the static gain from VIN to the preamplifier output (P, N inside the slice) |
| powerdown | the slice VDD current 20 ns into the powered-down state, after a conversion |
| poweron | the time until P - N holds 90% of its static value, at thresholds 1, 32 and 63 |
| energy | the energy per conversion from the slice VDD, the bias lines and the phase inputs, at VDD |
| stress | the largest voltage across any two terminals of any device at the highest supply |

## Datasheet

After `make test`, `python3 doc/crossings.py sg13g2` runs the powered-down bench on the run's extracted netlist at the hot fast crossings, and `python3 doc/datasheet.py sg13g2` writes `doc/datasheet_sg13g2.md` from the run. The datasheet names the commit whose committed views the run used and refuses a run that it cannot match to one. It takes the record of the attempts on the rows out of reach so far from `doc/attempts_sg13g2.md`, a source file that is not generated and names the run of each figure.

## Device voltage

The row `device_voltage` holds the voltage across every pair of terminals of every slice device, MIM capacitors included, to 1.5 V at the highest supply (1.32 V). The limit is the maximum drain-source voltage in the header of the low-voltage (lv) MOS transistors in the kit's model library SG13G2_dev (PSP 103.6, revision 200310).

## Pending rows of our own

`signoff/pending` holds rows that the project adds itself: cases of the plan's reviews that wait for their parts or miss somewhere, design aims that the present sizing does not reach (the fit of the conversion in the period, CIN and its gate node), and faults that a random draw of design faults left uncaught. The locked list admits them under their own keys (review:, survivors:, faults: and the device_voltage rows), so they are written as they are. A reason that starts with `tool:` is kept for a fault of `signoff` itself.

