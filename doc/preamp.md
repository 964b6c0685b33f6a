# The comparator preamplifier

The preamplifier is the two-stage, auto-zeroed amplifier in front of the latch of each comparator slice. Stage 1 is an NMOS pair (M1, M2) on an NMOS tail (MT). Its loads are PMOS, a diode (ML1, ML2) in parallel with one half of a cross-coupled pair (MX1, MX2), so the output level of X and Y sets itself. Stage 2 is a PMOS pair (M3, M4) with its sources at VDD and its gates on X and Y, so each device mirrors the stage-1 diode on its side. Its loads are NMOS, built the same way (MN1, MN2 and MY1, MY2). The stage-2 outputs P and N are the preamplifier output, labelled in the layout, and drive the latch inputs LP and LN through COUT.

The input capacitors CIN1 and CIN2 couple the input plates INP and INN to the gates GP and GN. While PD is high, S1 and S2 hold both gates at VSS, the pair is cut off, and the loads pull X and Y up until M3 and M4 cut off too. There is no switch in series with a current source. At the power-on edge AZ and AZE rise, SZ (a transmission gate on each gate) resets the gates to VCM, and SL resets the latch inputs to VCML, so the amplified offset of both stages is stored on COUT. AZE falls first, AZ next, and then the input plate moves from VREF to VIN.

## Ports

| port | meaning |
|---|---|
| VDD, VSS | supply, 1.2 V on SG13G2 |
| INP, INN | input plates of CIN1 and CIN2 (VIN or VREF, and VREFD) |
| VBN, VCM, VCML | bias lines from the bias cell |
| PD | high powers the preamplifier down |
| AZ, AZE | auto-zero, and its early-falling copy for the gate reset |
| P, N | preamplifier output |
| LP, LN | latch inputs, behind COUT |

The complements of AZ and AZE are made by inverters inside the cell.

## Bias cell

The bias cell (`comparator_bias`) takes one reference current at VBN and gives the three bias lines. VBN is the gate of a diode that the tail mirrors. VCM is made by a replica of M1 at the pair's current density, standing on a copy of the tail. The drain of that copy is held by a follower at the difference of two gate voltages (MRA, a narrow diode, and MRB, a wide follower), so the tail's drain voltage tracks its saturation voltage and not the threshold. An early replica with a plain diode under M1 moved the tail drain from 0.16 V to 0.33 V over the corners and crossings, which left the tail in triode at the hot corners. VCML comes from two NMOS diodes fed from the PMOS mirror. A reservoir of MIM capacitors on VCM holds the gate-reset charge that each power-on draws. The cell is laid out with the array in the next release, and until then the benches run its schematic from their own supply source.

## Sizing

`abbrix size` sets the design at the typical corner from the kit's sizing choices (`abbrix/kits/sg13g2.py`) and then solves every corner and crossing again on the gm/ID tables with the same widths. The static current of the two stages is 40% of the energy row's budget over an on-time of 0.55 ns, with 26% of it in stage 2, which gives about 630 uA in the tail and 220 uA in stage 2 at tt. The input pair sits at gm/ID 12.7, the tail at 19 and the stage-1 loads at 12.8. At 1.08 V the load's source-gate voltage, the pair's drain-source voltage and the tail's drain voltage must all fit with 50 mV of saturation margin each, at every corner and crossing. The stage-2 loads sit at gm/ID 6.6 with 0.18 um length, in strong inversion, so that their conductance follows the stage-2 current and halving M3 and M4 costs gain.

The load ratio r1 of stage 1 is found by bisection so that the least gain over the specification's corners lands 0.7 dB above the gain row, and r2 is fixed at 0.8. The least gain is at ss_hot_bcs, the slow corner with the smallest capacitors, where the kit's capacitor corner scales every MIM by 0.9 and the input divider is at its lowest. CIN is sized against the whole gate node for a 4.0 dB loss at tt. The gate node counts each capacitance once: the pair's Cgs and Cgb, its Cgd times one plus the stage-1 gain, the switches' junctions and overlaps as the kit's devices carry them in the tables, and the wiring measured on our layout. The sized schematic is then run in the gain bench at the worst corner, clean and with M3 and M4 halved, and the gain target moves by the simulated error until the two agree within 0.25 dB. A last pass that still misses the gain row stops the build, and a halved figure that does not miss it is written into the sizing report.

SZ leaves the charge of its channel on the gates as it opens. Its PMOS carries the reset at VCM (its NMOS has only 0.25 V of drive at 1.08 V), so the gates end 30 to 45 mV above VCM and stage 1 amplifies from there. The sizing integrates each half's gate-to-drain capacitance over its gate swing and solves stage 1 at the lifted gate level. An early speed sizing that left this out predicted 24.9 dB at ss_hot_bcs, while the sized schematic gave 17 to 18 dB there, because the lift pushed M1 towards triode.

## Phases

The phase table comes from the sizing at the slowest corner or crossing, and the sizing stops when the phases are out of order or the conversion does not end 10% before the next power-on edge. The conversion ends when LAT falls or when S1 and S2 have pulled the gates to a quarter of VCM, where the pair is cut off, whichever is later.

| event | from |
|---|---|
| AZE falls | the gate reset, or the storage of all but 1.5 mV of the raw offset, whichever is later |
| AZ falls | half the AZE-to-AMP gap after AZE |
| AMP (VIN connected) | 150 ps after AZE, so that SZ has opened |
| LAT rises | once the amplify step has settled to 90% at the slowest corner |
| PD rises | 60 ps after LAT, once the latch has taken its input |
| LAT falls | 120 ps after LAT rises |

The last two are budgets that the phase table leaves the latch, which is not built yet. It must decide and set Q within 120 ps of LAT at the slowest corner, and its input may change 60 ps after LAT. With them the conversion ends at 1.800 ns, exactly on the 10% spare. The AZE-to-AMP gap holds only with phase drivers whose last stage is 24/48 um. With 8/16 um SZ was still on when VIN stepped, and the gain bench lost several dB at ss_hot_bcs.

## The gate reset sets the auto-zero time

The gates start every conversion at VSS and must reach VCM through SZ while the charge of CIN flows through the 250 ohm tap. The sizing solves that network of two nodes (plate and gate) exactly for both halves, with one half's switch 5% narrower. The check asks for the gates within 20 mV of VCM and within 0.3 mV of each other. The second bound decides, because a 5% skew moves a gate by at least 5% of its distance from VCM. It puts AZE at 0.68 ns, set at fs_low, where the PMOS of SZ is weakest. A first-order model of the same network overstated both distances by 1.9 to 3 times against an ngspice transient. The exact solution agrees with it within 5% in `tests/test_sizing_ngspice.py`.

## Layout

The layout is drawn by our own generators as two halves about a vertical axis. The PMOS devices stand in one row with their well tie on top, the NMOS devices in a row below it with the substrate tie underneath, and the tail MT in a row of its own under that tie. Between the two rows runs a channel of metal4 tracks, one per net, and every terminal reaches its track by a riser (metal3 from above, metal5 from below). The capacitors are drawn over the PMOS row of their half, where nothing above metal3 is used, so their plates add no height to the cell.

The input pair M1, M2 is one strip across the axis, its fingers interleaved so that both devices share their centroid and their source TAIL in the middle. Each device takes its gates out on one side of the strip and its drains on the other, so that no drain column passes the gate contacts of its own device. The interleaving needs at least three fingers per device (and not four or five), and with fewer the pair falls back to mirror images. The other matched pairs of the netlist, the plate switches among them, sit side by side as mirror images, so a process gradient across them is not cancelled. The equalizers EQX and EQP join a net to its twin, so they stand on the axis, EQX in the middle of the PMOS row and EQP beside the input pair. With one finger, such a device has its two diffusion bars at one height on either side of the gate and is its own mirror image, which keeps X and Y, and P and N, alike. The phase inverters and the gate that makes TAP stand at the row ends.

The tracks of a half's own nets (GP, INP, X, P, LP and their twins) take the channel levels nearest the row that most of their risers come from, and keep 1 um from other wires. Every gate bar also keeps 1 um from the diffusion bars of its device, because the coupling of a switch's gate to its drain bar is wiring on the gate or plate net.

The wiring of the layout is the sum of the extracted capacitance that each net carries to all other nets. In the sign-off run on commit 8c29fa3 (the gain bench's extracted netlist) it was 22.6 and 23.0 fF on the two gates, 24.7 and 25.5 fF on X and Y, 11.1 and 10.8 fF on P and N, 4.7 fF on each plate and 73 fF on TAIL. The kit's choices take 22.8, 25.1, 10.9 and 4.7 fF. These figures must be measured again whenever the placement or the device sizes change. With them the sized schematic gives 24.54 dB at ss_hot_bcs and the extracted netlist 24.12 dB. The other 0.42 dB is not accounted for yet. The first suspect is the devices themselves: the extraction splits each into single fingers with the junction areas drawn, which the schematic's finger model does not reproduce.
