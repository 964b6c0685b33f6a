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

`abbrix size` sets the design at the typical corner from a few choices and then solves every corner and crossing again on the gm/ID tables with the same widths. The two stages share half of the energy row's budget for the static current over the on-time, with 55% of it in stage 2. The input pair sits at gm/ID 12, the tail at 14 and the stage-1 loads at 12, because at 1.08 V the load's source-gate voltage, the pair's drain-source voltage and the tail's drain voltage must all fit with 50 mV of saturation margin each, also at ss and -40 C. The stage-2 loads sit at gm/ID 7, in strong inversion, so that their conductance follows the stage-2 current and halving M3 and M4 costs gain.

The load ratio r1 of stage 1 is found by bisection so that the least gain over the specification's corners lands on 24 dB plus a margin, and r2 is fixed at 0.8. CIN is sized against the whole gate node (the pair's Cgs and Cgb, its Cgd times one plus the stage-1 gain, the switches and the expected wiring) for a 2.5 dB loss. The sized schematic is then run in the gain bench at the worst corner, clean and with M3 and M4 halved, and the gain target moves by the simulated error until the two agree within 0.25 dB.

## The gate reset sets the auto-zero time

The gates start every conversion at VSS and must reach VCM through SZ while the charge of CIN flows through the 250 ohm tap. At ss and 125 C the PMOS half of SZ has about 9 kohm um at this drive. The gate-reset check (within 20 mV of VCM, and within 0.3 mV between the gates with a 5% width difference between the two halves' switches) therefore needs several time constants of the tap, SZ and CIN, and no width of SZ brings that under the 0.15 ns of the starting phase table, because a wider switch adds its own drain capacitance to the gate node and so to CIN. The sizing takes the auto-zero time from this check, which puts AZE at about 0.7 ns. The power-on row is not measured in this release, and the sizing report predicts it far above its 0.4 ns. That is the hard corner of the design, and it is taken up with the power-on bench.

## Layout

The layout is drawn by our own generators as two halves about a vertical axis. The input pair M1, M2 is one strip across the axis, its fingers interleaved so that both devices share their centroid and their source T in the middle. Each CIN stands above its own half, the gate nets GP and GN are routed inside their half, and only the bias and phase lines run on channel tracks across the cell. The other pairs sit side by side as mirror images, so a process gradient across them is not cancelled. The interleaving needs at least three fingers per device (and not four or five), and with fewer the pair falls back to mirror images too.

The extracted wiring is about 12.2 and 12.8 fF on the two gates, 15.3 and 16.0 fF on X and Y, 11 fF on P and N and 15 fF on T, and the sizing takes 12.5, 15.7 and 11 fF as its wiring estimate. The switches' drain junctions, which the kit's schematic devices do not carry, add about 0.74 fF per um of switch width on each gate. Both figures come from extractions of this layout in `signoff run`, and they must be measured again whenever the placement changes. With the pair side by side the gates carried about 11 fF each and the gain at ss_hot was about 0.1 dB higher.
