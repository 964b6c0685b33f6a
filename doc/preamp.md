# The comparator slice

The slice (`comparator_slice`) holds the preamplifier, the StrongARM latch on its output capacitors and the NAND SR latch that holds Q. The preamplifier is the two-stage, auto-zeroed amplifier in front of the latch. Stage 1 is an NMOS pair (M1, M2) on an NMOS tail (MT). Its loads are PMOS, a diode (ML1, ML2) in parallel with one half of a cross-coupled pair (MX1, MX2), so the output level of X and Y sets itself. Stage 2 is a PMOS pair (M3, M4) with its sources at VDD and its gates on X and Y, so each device mirrors the stage-1 diode on its side. Its loads are NMOS, built the same way (MN1, MN2 and MY1, MY2). The stage-2 outputs P and N are the preamplifier output, labelled in the layout, and drive the latch inputs LP and LN through COUT.

The input capacitors CIN1 and CIN2 couple the input plates INP and INN to the gates GP and GN. The cell switches its own plates. The positive plate goes to V0 (SV1), to the tap VREF (SR1) or to VIN (SI1), and the negative plate has identical switches, all three on V0 and VREFD, so that both halves inject the same charge. While PD is high, S1 and S2 hold both gates at VSS, the pair is cut off, and the loads pull X and Y up until M3 and M4 cut off too. There is no switch in series with a current source.

## Ports

| port | meaning |
|---|---|
| VDD, VSS | supply, 1.2 V on SG13G2 |
| VIN | held input from the track-and-hold |
| VREF, VREFD | reference tap, and its copy for the negative half |
| VBN, VCM, VCML | bias lines from the bias cell |
| V0 | plate level while the gates reset, from the bias cell |
| PD | high powers the preamplifier down and closes the equalizers |
| AZ, AZE | auto-zero, and its early-falling copy for the gate reset |
| AZP | high holds the plates on V0 |
| AMP | high connects VIN |
| LAT | latch strobe |
| Q, QB | decision, Q high when VIN is above VREF. Every figure is taken with 2 fF on each. A larger load, such as a standard-cell input, loses decisions at ss_hot, so the outputs need a buffer. |

The preamplifier output P, N and the latch inputs LP, LN behind COUT are inner nets of the slice, labelled in the layout for the benches.

The complements of the phases are made by inverters inside the cell, and a NOR of AZP and AMP makes TAP, which connects the plates to their taps while neither is high.

## A conversion

| event | time (ns) | what happens |
|---|---|---|
| PD falls, AZ and AZE rise | 0 | S1 and S2 open, SZ pulls the gates up to VCM, SL holds LP and LN at VCML, the plates still rest on V0 |
| AZP falls | t_tap | the plates leave V0 for VREF and VREFD |
| AZE falls | t_aze | SZ opens with both plates on their taps and both gates on VCM |
| AZ falls | t_az | the stored output offset is held on COUT |
| AMP rises | t_amp | the positive plate moves from VREF to VIN |
| LAT rises | t_lat | the latch compares LP and LN, and the SR latch takes its decision |
| PD rises, AMP falls, AZP rises | t_pd | the gates go back to VSS, the plates to V0, and EQX and EQP clear the decision |
| LAT falls | t_latf | the latch resets, and the SR latch holds Q until the next decision |

The plates sit on V0 while SZ lifts the gates, so the charge CIN VCM of the gate reset comes from V0 and not from the ladder. Each tap then delivers only CIN (VREF - V0), which is small near mid-scale where the ladder is weakest and sums to about zero over the array. What must be exact is the plate level when SZ opens, because any difference from VREF is stored as offset. The charge that the VIN switch injects later only moves the gate with the plate, and it has settled by LAT.

SZ and the V0 switch are PMOS alone. VCM sits near 0.8 V and V0 at mid-scale (0.6 V), where an NMOS switch has 0.3 to 0.5 V of gate drive at 1.08 V and adds junction for almost no conductance. The tap and VIN switches are transmission gates with an NMOS 0.43 times as wide as the PMOS, because the NMOS carries the low taps and the PMOS the middle and high ones. The VIN switch is not bootstrapped. Even so, a gate and a plate leave the supply range when the phases switch, so some devices see more than the supply across two terminals (device_voltage on `signoff/pending`).

A decision leaves X and Y a diode drop apart and P and N nearly a supply apart. Once powered down only X's own diode pulls it up, slowly, so EQX (PMOS, since X and Y rise towards VDD) and EQP (NMOS, since P and N fall towards VSS) short each pair while PD is high. They are outside the current path, and S1 and S2 remain the only power-down switches.

## Bias cell

The bias cell (`comparator_bias`) takes one reference current at VBN and gives the four bias lines. VBN is the gate of a diode that the tail mirrors. VCM is set by a replica of M1 at the pair's current density, standing on a copy of the tail. The drain of that copy is held by a follower at the difference of two gate voltages (MRA, a narrow diode, and MRB, a wide follower), so the tail's drain voltage tracks its saturation voltage and not the threshold. An early replica with a plain diode under M1 moved the tail drain from 0.16 V to 0.33 V over the corners and crossings, which left the tail in triode at the hot corners. V0 is set by a PMOS diode to VSS (V0D) at the density that puts it on 0.6 V at tt, so that it moves with the strength of the PMOS plate switches that pass it. VCML comes from two NMOS diodes fed from the PMOS mirror.

Neither reference can carry the array. All 63 slices power on together, and each draws 2 (CIN + gate node) VCM from VCM, 0.32 to 0.42 pC depending on the corner, so the array draws 20 to 27 pC within about half a nanosecond. V0 takes CIN VCM from every plate as the gates rise and gives it back when S1 pulls the gates down. Each line therefore has a driver and a reservoir, described in the next section. The replica and the V0 diode reach their drivers through a long PMOS resistor into a 2 pF MIM, because VBN moves by some 30 mV when a tail switches and the replica moves with it. The drivers' own current sources hang on a separate line NB, so that their drains do not kick VBN either. The cell is laid out with the array in the next release, and until then the benches run its schematic from their own supply source, with the fixture `array_load` (the other 62 slices and the reference ladder) on its lines.

## Driving VCM and V0 for the array

We looked at two ways to deliver the array's reset charge: a pre-charge in each slice that brings the gates near VCM from VDD before SZ trims them, and a regulated driver in the bias cell. The figures below come from ngspice sketches with the kit models, the sized slice at tap 32 and the fixture for the rest of the array, with conversions spaced as in the power-on bench (4.25 ns). The sketches are in `doc/studies/vcm/` and run from that folder on a build. They were made on the bias cell and sizing of commit 53e8549, before the chosen drivers, so a run on a later build gives other figures.

### Pre-charge in each slice

A PMOS from VDD onto each gate, on for a fixed time after the power-on edge, cannot land near VCM at every corner, because its current follows the corner and VCM moves the other way. Sharing charge with a capacitor held at VDD while powered down does better, because both capacitors are MIMs, but its level still scales with VDD. Both were set to land on VCM at tt.

| corner | VCM | pulsed PMOS, 5 um for 0.2 ns: level | residual for VCM | shared with a capacitor at VDD: level | residual for VCM |
|---|---|---|---|---|---|
| tt | 0.802 V | 0.807 V | -0.1 pC | 0.802 V | 0.0 pC |
| ss_hot | 0.854 V | 0.453 V | +12.5 pC | 0.722 V | +4.1 pC |
| ff_cold | 0.751 V | 1.216 V | -12.4 pC | 0.882 V | -3.5 pC |
| sf_low | 0.831 V | 0.690 V | +4.1 pC | 0.722 V | +3.1 pC |
| fs_low | 0.767 V | 0.550 V | +6.3 pC | 0.722 V | +1.3 pC |

The pulsed PMOS comes from the sketch precharge.sp (one gate node, its plate held at V0), the shared version from the sizing's points (precharge.py). The residual is what VCM still delivers (positive) or must absorb (negative) for the array. Even the shared pre-charge leaves up to 4 pC of either sign, which is a 20 mV sag on 200 pF, and it needs about 0.46 pF per gate, twice CIN, charged from VDD every conversion. A pre-charge therefore helps only together with a driver that both sources and sinks, and it changes the slice and its layout, so it is not built in this release.

### Regulated drivers

A behavioural driver (sketch ideal.py: a clipped transconductance from VDDB behind a single lag) shows what the load asks for.

| loop transconductance | greatest current | lag | reservoir | VCM at AZE | back within 1 mV |
|---|---|---|---|---|---|
| 0.3 S | 50 mA | 50 ps | 20 pF | -0.9 mV | 1.72 ns |
| 0.2 S | 60 mA | 50 ps | 20 pF | -1.7 mV | 2.14 ns |
| 0.1 S | 60 mA | 50 ps | 20 pF | -9.2 mV | 2.39 ns |
| 0.3 S | 50 mA | 150 ps | 20 pF | +0.5 mV | 1.97 ns, after 17 mV of overshoot |

All these sag by 300 to 380 mV before the driver answers. The transistor sketches then showed that the sag itself does most of the harm. SZ is a PMOS whose gate drive is VCM, so with VCM 280 mV low at ss_hot_bcs the gates were still near VSS at t_tap, rose while the plates sat on their taps, and the power-on bench saw conversions entered from the bottom of the range amplify the wrong way. V0 has the same weakness at power-down: a 150 mV dip leaves the V0 switches almost off, and the plates were 0.2 V apart at the next power-on edge. A small sag matters more than a fast return.

| sketch | standing current | VCM sag (tt) | VCM at AZE (tt, ss_hot, ff_cold) | V0 at AZE (tt, ss_hot, ff_cold) | power-on bench |
|---|---|---|---|---|---|
| t10, VCM only, 47 pF, sources only | 6 to 7 mA | 280 mV | -20, -94 mV, not run | ideal V0 | not run |
| t16, both lines, 47 pF each | 28 mA | 245 mV | -4, +5, -6 mV | +25, +74, -20 mV | fails at tt and ss_hot_bcs |
| chosen, both lines, 1 nF each | 14 mA | 20 mV | -10, -8, -10 mV | +19, +18, +18 mV | 3.87 and 4.08 ns |

The loop phase margin was not computed. Each design was judged by transients against the pulse load at tt, ss_hot and ff_cold, and the chosen one settles without ringing at all three.

### The chosen drivers

Each line has one driver of the same form, and a reservoir of 1 nF.

- A fine pair (NMOS, in weak inversion, 0.4 mA) compares the line with its filtered reference. Its diode loads feed push-pull mirror paths onto a small PMOS source (75 um) and a small NMOS sink (40 um), each mirroring a diode six times. A standing current in each diode keeps both small devices conducting, so the line sits on the reference with 0.9 mA through them. The VCM driver's sink path has a ratio of 1 and its source path 5, since VCM mostly sources. V0 has 3 both ways.
- Two more pairs (0.5 mA each) are twice as wide on one side, so each stays off until the line is a few tens of mV from the reference, the one below it, the other above it. They feed mirrors onto a large PMOS source (1200 um) and a large NMOS sink (600 um). VCM has only the source.
- Small sinks keep every diode of the pairs conducting, so that no mirror starts from cut-off when the line turns.

| corner | VCM, static | V0, static | VCM sag | V0 at t_tap | standing current of the cell |
|---|---|---|---|---|---|
| tt | 0.848 V | 0.627 V | 20 mV | +19 mV | 14.1 mA |
| ss_hot | 0.845 V | 0.605 V | 20 mV | +18 mV | 11.7 mA |
| ff_cold | 0.844 V | 0.627 V | 21 mV | +19 mV | 17.9 mA |
| sf_low | 0.836 V | 0.579 V | | | 11.4 mA |
| fs_low | 0.775 V | 0.616 V | | | 12.0 mA |

The static levels and currents are the cell alone at its operating point, the rest from the array sketch. VCM sits on the replica within 4 to 17 mV without load. With the array converting every 4.25 ns it sits another 19 to 31 mV lower, because the driver delivers the average reset current of 6 mA through its loop transconductance. That offset doubles at the full rate.

The sizing checks the droop with all 63 slices powering on together at the full rate, at every corner and crossing. It takes the sag as the array's reset charge shared between the reservoir and the gates, and the return as the driver's greatest current (both source devices at their full gate drive, from the tables) until the loop transconductance alone answers the error, and from there the line's capacitance over that transconductance. VCM must sag at most 20 mV and be back within 1 mV of its level before the next power-on edge.

Measured against the numbers, the chosen drivers meet none of them. VCM sags by 20 to 21 mV, against at most 20 mV, and the sizing's model, which leaves out what the driver delivers during the pulse, predicts 20 to 24 mV. VCM is 8 to 10 mV from its level when AZE falls, and V0 18 mV, against 1 mV, so neither is back before the next power-on edge. The sizing writes both misses down with the predicted misses (VCM droop). The reservoirs are 2 nF of MIM, about 1.3 mm², larger than the array, and as thin-oxide MOS capacitors they would still take about 0.2 mm².

On the extracted slice the gain row moves from 24.92 to 25.20 dB at ss_hot_bcs, the power-on time from 3.97 to 4.08 ns at ss_hot_bcs and from 3.81 to 3.87 ns at tt, and the powered-down current from 0.60 to 0.61 uA at ss_hot_bcs and from 0.43 to 0.50 uA at tt, most of it the V0 line still settling 20 ns after the edge.

The candidate for the next attempt is the shared pre-charge in each slice with a driver of this kind. It leaves at most 4 pC, which a reservoir of about 200 pF holds to 20 mV.

## Sizing

`abbrix size` sets the design at the typical corner from the kit's sizing choices (`abbrix/kits/sg13g2.py`) and then solves every corner and crossing again on the gm/ID tables with the same widths. The currents are chosen for settling, not from a share of the energy row. The devices are sized for 565 uA in the tail and 190 uA in stage 2, which the solved typical point carries as 516 and 176 uA. The input pair sits at gm/ID 11, the tail at 19 and the stage-1 loads at 13.3. At 1.08 V the load's source-gate voltage, the pair's drain-source voltage and the tail's drain voltage must all fit with 50 mV of saturation margin each, at every corner and crossing, and that keeps the loads in moderate inversion. The stage-2 loads sit at gm/ID 6.75 with 0.18 um length, in strong inversion, so that their conductance follows the stage-2 current and halving M3 and M4 costs gain.

The load ratio r1 of stage 1 is found by bisection so that the least gain over the corners that set the sizing lands 0.25 dB above the gain row on the sized schematic, and r2 is fixed at 0.755. The target was 0.7 dB for the preamplifier alone. In the layout of the whole slice the gate tracks pass closer to the stage outputs, and the extraction of the first slice layout read 0.8 dB above the schematic at ss_hot_bcs (25.69 against 24.88 dB), where the preamplifier's had read 0.35 dB above it. The coupling from P and N back to the gates is positive feedback, and it is not the same on both halves (1.02 fF from GN to N against 0.46 fF from GP to P). With the old target half_second_pair left 24.14 dB, so the gain row no longer caught it. The lower target puts the extracted worst corner back about 1.2 dB above the row, where it was before. The least gain is at ss_hot_bcs, where the kit's capacitor corner scales every MIM by 0.9 and the input divider is at its lowest. The gate node counts each capacitance once: the pair's Cgs and Cgb, its Cgd times one plus the stage-1 gain, the junctions and overlaps of S1 and SZ as the kit's devices carry them in the tables, and the wiring measured on our layout. The sized schematic is then run in the gain bench at the worst corner, clean and with M3 and M4 halved, and the gain target moves by the simulated error until the two agree within 0.25 dB.

CIN is 180 fF, above the 60 to 100 fF that the speed study proposed. With CIN at 100 fF or less, no sizing that we found held the gain row at ss_hot_bcs, the caught fault and the offset-range check together: the smaller divider asks for more stage gain, and four sigma of the raw offset times that gain no longer fits the linear range of stage 2. A random and then a local search over the currents, densities, load ratios, CIN and switch widths, run on the tables, found sizings that pass every check that stops the build only with CIN between about 175 and 210 fF, and this one is the fastest of them.

SZ leaves the charge of its channel on the gates as it opens. Its PMOS gate rises by VDD, so the gates end some 30 to 60 mV above VCM and stage 1 amplifies from there. The sizing integrates the gate-to-drain capacitance over that swing and solves stage 1 at the lifted gate level.

## Phases

The phase table comes from the sizing at the slowest of the corners that set it, which are those of the specification except ss_cold. The specification locks ss_cold as a corner, and sign-off runs every bench there, but the sizing solves it as a crossing with the same widths. Its plain transmission gates are nearly off there (see the reset below), and phases set for it would end the conversion at about 16 ns instead of 4.58 ns.

| event | from |
|---|---|
| AZP falls (t_tap) | the gates within 20 mV of VCM with the plates on V0 |
| AZE falls | both plates within 0.25 mV of VREF (a quarter of the check's bound) and both gates within 20 mV of VCM at thresholds 1, 32 and 63, or the storage of all but 1.5 mV of the raw offset, whichever is later |
| AZ falls | half the AZE-to-AMP gap after AZE |
| AMP (VIN connected) | 150 ps after AZE, so that SZ has opened |
| LAT rises | once the amplify step has settled to 90% and the plate has settled to VIN within 1%, at the slowest corner |
| PD rises | 400 ps after LAT, once the latch outputs are past half the supply |
| LAT falls | 600 ps after LAT rises, once Q is held |

The conversion ends when LAT falls or, if later, once the powered-down state is ready for the next one: S1 and S2 have pulled the gates to a quarter of VCM, the equalizers have brought a full decision to 1 mV at the input, and the V0 switches have brought the plates back within 1 mV of V0. The last one decides. When S1 pulls a gate down, CIN kicks its plate by most of the gate's fall, and after a full-scale input the two halves are kicked apart by several hundred mV. A plate that is still off V0 at the next power-on edge lifts its gate differently from the other half, and the stages are still recovering from that when AZ falls. Before this term was in the phase table, the power-on bench saw conversions entered from the bottom of the range amplify the wrong way.

The conversion must end 10% before the next power-on edge. The sizing stops when the phases are out of order, and it writes the end of the conversion into its report. This sizing ends at 4.58 ns (4.25 ns before the latch's window grew to 400 ps), past the 1.8 ns that the period leaves, so the miss is listed in the report and on `signoff/pending`, and the benches that run conversions back to back wait for the end of the previous one.

The plates are timed to a quarter of their bound, because on the extracted netlist the power-on bench found them up to 4 mV from VREF when AZE fell on a phase table that the model had timed to 1 mV. With the margin they were within 0.93 mV at every corner in the run on commit 12fee91.

## Latch

The latch is a StrongARM stage. Its input pair LI1, LI2 sits on LP and LN, on a tail LT that LAT switches, and the cross-coupled inverters (LCN, LCP) stand on the pair's drains LDP and LDN. While LAT is low four small PMOS (LRS, LRD) hold both outputs SN, RN and both inner nodes at VDD. When LAT rises the side with the higher input pulls its output down first, the cross-coupled pair regenerates, and the falling output (SN when VIN is above VREF) sets the NAND SR latch, which holds Q through the reset that follows.

The input pair fills the share of COUT's load that the sizing allows for the latch (6 fF, with SL's drain), which is 3.1 um at the least length. The rest of the latch is drawn at a scale of the kit's unit widths, the least scale at which the table model sets both outputs past half the supply within 80% of the time from LAT to PD, and holds Q within 80% of the time to LAT falling, at every corner and crossing. The first window matters because PD rises at its end, and the falling stage-2 outputs then pull both latch inputs down through COUT, which starves the input pair before the low output is down. The model takes the latch input as the predicted gain times a quarter LSB, 90% settled and divided by COUT over its load, integrates the pair's current on the inner and output nodes until the PMOS of the cross-coupled pair turn on, and then regenerates with the NMOS of the pair at that level.

The outputs of the latch are long nets in this layout, because the placer puts the latch devices in the same rows as the preamplifier. An extraction of the first slice layout put 27 fF of wiring on SN and RN and 20 fF on Q and QB, and the kit's choices now take those figures. With them the windows grew from 60 and 120 ps to 400 and 600 ps, and the scale is 3. ngspice on the sized latch alone, with the same wiring and the same input step, takes 1.4 to 1.5 times as long as the model at tt, ss_hot and sf_low and 0.8 to 1.1 times at ss_cold, and it stays within both windows everywhere (`tests/test_latch.py` holds the ratio between 0.6 and 1.6). The decision bench on the extracted slice decides. In the sign-off run on commit 66a5ccb, which gave the decisions of the run on 933faf5 at the six corners they share, most misses were inputs of the wrong sign at the latch, because the tap or the slice was off by more than the 3.9 mV of overdrive (see the section on the array). A latch input of the right sign is lost too, though. At tt the latch can resolve a small one the wrong way, and at ss_hot and ss_hot_bcs it does not set Q before LAT falls. In that run the trial 3.9 mV above threshold 63, entered from the bottom of the range, had about +38 mV between LP and LN when LAT rose at both corners, and Q was still below half the supply when LAT fell. The sizing's latch model takes a larger input (the gain times a quarter LSB, 45 to 51 mV at these corners), so it does not see these cases.

The latch's own offset is not stored by auto-zero, because the latch inputs sit on VCML while the offset is stored. Referred to the input it is divided by the preamplifier gain and the COUT divider. The offset budget of the sizing does not count it yet.

## The reset

Each gate and its plate form a network of two nodes, CIN between them, the plate's own switches and wiring on the plate and the gate's devices and wiring on the gate. Until t_tap the plate is pulled to V0 and the gate to VCM, and from t_tap the plate is pulled to its tap through the tap switch and the 250 ohm of the ladder. The sizing solves both stretches exactly, each from the errors the one before left, at the switch resistance that the tables give at the level where each switch ends. An ngspice transient of the same network agrees within 1% (`tests/test_sizing_ngspice.py`). The input switch is judged the same way, the plate through the VIN switch and the tap with CIN in series with the floating gate.

The reset, not the amplifier, sets most of the conversion. The loop of SZ, CIN and the tap switch has a time constant of about (R_SZ + R_tap switch + 250 ohm) times CIN, and the plates at thresholds 1 and 63 must settle a 0.49 V step to 1 mV, about seven of them. A wider switch does not help much, because its own junction sits on the plate. At ss_cold (ss, 1.08 V, -40 C) a transmission gate at mid-scale is nearly off (about 140 kohm um for the PMOS), so the checks miss there at threshold 32, by 46 mV on the plate. No width of plain transmission gate meets them, since its resistance times its junction capacitance does not fall with width. A switch gate driven above VDD, limited to the 1.5 V rating, is the candidate for the next attempt.

## The array on the ladder

A slice never works alone. All 63 slices of the array move their plates from V0 to their taps at t_tap, and each tap then delivers 2 CIN (VREF - V0) to its slice. The benches take the references from the fixture `array_load` (written into `build/sg13g2/bench_cells.spice` from the sizing): a ladder of 64 resistors of 15.6 ohm, 250 ohm seen from the middle tap, with one slice on every tap but tap 32, where the slice under test sits. Each of those slices is drawn as its two halves, a gate node on S1, SZ and CIN, and a plate on the V0 switch and on its tap. The switches are ideal at their typical on-resistance, and a capacitor from the complement of AZE puts SZ's charge on each gate when it opens. The same fixture loads VCM with the other slices' gates and V0 with their plates.

The sizing solves the same network (`abbrix/ladder.py`) as a set of stretches. From t_tap every plate goes to its tap, starting from V0 plus what the gates' rise left on it, and carries CIN and its own capacitance. When AZE falls SZ's charge kicks every plate up with its gate, by about the gate's lift, and from then on the plate sees CIN in series with the floating gate. When AMP rises the positive plates leave for VIN and the negative plates stay on their taps until PD rises.

Two charges reach the ladder. The first is odd about the middle, because V0 sits on tap 32, so the middle tap hardly moves but the quarter taps do: at tt, just before AZE falls, tap 16 is 80 to 100 mV high and tap 48 about 70 mV low. The second is common, the plates' lift at t_tap and the kick when SZ opens, and a common charge sees the ladder at its weakest, in the middle. At tt the model puts tap 32 about 23 mV high at LAT, and the fixture about 44 mV. The slice under test compares VIN with its tap as it is at LAT, because its negative plate stays on VREFD, so that deviation is an offset of the whole array in front of every slice. The slice adds an error of its own. When AMP rises, its switches kick the VREF and VREFD node through the tap's resistance, and the preamplifier has not recovered by LAT, so at tt both trials above threshold 32 fail even on a 250 ohm tap that carries no other slice.

| tap, tt | model before AZE falls (mV) | fixture before AZE falls (mV) | model at LAT (mV) | fixture at LAT (mV) |
|---|---|---|---|---|
| 16 | 84 | 95 | 18 | 36 |
| 32 | 9 | 15 | 23 | 44 |
| 48 | -70 | -74 | 14 | 27 |

The model's figures and the fixture's come from the same conversion at tt, VCM and V0 ideal, the slice under test on the committed sizing. `tests/test_ladder_ngspice.py` holds the model to the fixture within 20% on taps 16 and 48 before AZE falls, and lists the middle tap at LAT as a miss, since there the fixture's lumped kick moves it about twice as far as the model.

On the extracted slice with the bias cell's drivers the middle tap moves further. In the power-on bench of the sign-off run on commit 49cebfe, at tt, the negative plate of the slice under test, which follows tap 32, sat 106 mV above its ideal level just after AMP and 59 mV above it at LAT, and it took until about 7 ns after the power-on edge to come within 3 mV. A conversion at tap 32 with 3.9 mV of overdrive therefore first swings about 0.88 V the wrong way, and the power-on time at tap 32 becomes the ladder's recovery, near 10 ns.

The offset budget of the sizing (`offset_budget`) adds the random parts in quadrature and the systematic ones linearly, all referred to the input. The raw offset that auto-zero has not stored when AZ falls is 0.02 mV at every corner, since the reset keeps auto-zero long. The residue that the switches' mismatch leaves on the plates is a few uV, and the unequal charge of the two SZ switches 0.3 to 0.85 mV, each from the kit's A_VT through the switch's change of on-resistance for one sigma of threshold. What the equalizers leave of the previous decision is taken at their 1 mV target. The tap's deviation at LAT, 19 to 25 mV, is the whole budget ten times over, so the budget misses at every corner (24 to 26 mV against 2.5 mV). The reset check on the loaded ladder misses too, with plates up to 20 mV from their ideal tap when AZE falls. Both are written down by the sizing and stand on `signoff/pending` instead of stopping the build, because no width of this slice changes them and a stop would keep every bench from running.

The way out is less charge into the ladder or a stiffer ladder. The charge scales with CIN and with the SZ kick, the ladder's weakness with its resistance, and a decoupling capacitor on each tap only spreads the charge over a longer time, since each conversion draws it anew and its average bows the ladder just the same: 2 CIN (VREF - V0) at 500 MS/s on a 250 ohm ladder bows tap 16 by about 90 mV in the steady state.

## Layout

The layout is drawn by our own generators as two halves about a vertical axis. The PMOS devices stand in one row with their well tie on top, the NMOS devices in a row below it with the substrate tie underneath, and the tail MT in a row of its own under that tie. Between the two rows runs a channel of metal4 tracks, one per net, and every terminal reaches its track by a riser (metal3 from above, metal5 from below). The capacitors are drawn over the PMOS row of their half, where nothing above metal3 is used, so their plates add no height to the cell.

The input pair M1, M2 is one strip across the axis, its fingers interleaved so that both devices share their centroid and their source TAIL in the middle. Each device takes its gates out on one side of the strip and its drains on the other, so that no drain column passes the gate contacts of its own device. The interleaving needs at least three fingers per device (and not four or five), and with fewer the pair falls back to mirror images. The other matched pairs of the netlist, the plate switches among them, sit side by side as mirror images, so a process gradient across them is not cancelled. The equalizers EQX and EQP join a net to its twin, so they stand on the axis, EQX in the middle of the PMOS row and EQP beside the input pair. With one finger, such a device has its two diffusion bars at one height on either side of the gate and is its own mirror image, which keeps X and Y, and P and N, alike. The phase inverters and the gate that makes TAP stand at the row ends.

The tracks of a half's own nets (GP, INP, X, P, LP and their twins) take the channel levels nearest the row that most of their risers come from, and keep 1 um from other wires. Every gate bar also keeps 1 um from the diffusion bars of its device, because the coupling of a switch's gate to its drain bar is wiring on the gate or plate net.

The wiring of the layout is the sum of the extracted capacitance that each net carries to all other nets. In the sign-off run on commit 12fee91 (the preamplifier's extracted netlist) it was 11.0 and 11.8 fF on the two gates, 22.1 and 22.2 fF on the plates, 22.1 and 21.9 fF on X and Y, 10.8 and 11.7 fF on P and N, and 54 fF on TAIL. The kit's choices take 11.4, 22.1, 22.0 and 11.3 fF, measured on the run before it with the same placement. These figures must be measured again whenever the placement or the device sizes change. The gate nets are twice the 5 fF that the plan asked for. The device terminals alone (pair gate, switch drains and the top plate of CIN) extract to about 5 fF, and the rest is the riser across the channel from the capacitor over the PMOS row and the track to the pair, so a gate node of 5 fF needs SZ and S1 beside the pair with CIN above them. GN carries 0.8 fF more than GP, because its riser passes over the pair, which turns the charge that SZ injects into a small differential offset.

With this wiring the sized schematic gives 24.61 dB at ss_hot_bcs and the extracted netlist 24.92 dB, so the extraction now reads a little above the schematic, where the first release read 0.42 dB below it.
