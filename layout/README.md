# Drawn core

`lna_core.py` draws the core of horizon-lna (the input array, Cf, C1, R_col and the load PMOS) and writes `build/gds/lna_core.gds`. Run it with `make layout`, and `make layout-plot` redraws `doc/img/lna_core_layout.png`. The GDS is never committed, so sign-off always checks the one that the script has just drawn.

![lna_core layout](../doc/img/lna_core_layout.png)

The 80 units are the kit's fixed npn13G2 cell on an 8 by 10 grid (6.7 by 8.4 um pitch). Each row has a Metal1 base strip along the bottom of its units, running left to the base bus, and a Metal1 collector strip along the top, running right to the collector bus. Both strips are 1.2 um wide. Every emitter drops straight down on Metal2 into the ground row below it, which is a ptap row with its own Metal1 under a 2 um Metal2 band. The ground rows end in two vss rails (Metal2 to Metal4, 8 um wide), one on each side of the array, and the base and collector strips pass under these rails on Metal1. The buses are Metal1 to Metal4, 4 um wide, outside the rails. Cf (14.8 um square) sits below the array between the two buses, clear of the bottom ground row, with its top plate reached from the base bus on TopMetal1. C1 (72 um square) stands beside the collector bus with its top plate on col. R_col is an rppd of 4 by 6 um laid across the 2.5 um gap between the right vss rail and the collector bus, level with the col pin. Its col head lies on the bus's own Metal1, and its vss head is widened into a Metal1 pad that drops through 56 Via1 cuts into the rail, so the resistor adds almost no wire to col. The load PMOS is drawn as two halves of 25 fingers on either side of the collector bus, above the array, in one NWell inside an ntap ring on vdd. The core measures 159.05 by 132.53 um, 0.0211 mm2 (signoff's lna_core.area_um2 is 21079).

| pin | layer | place |
|---|---|---|
| in | Metal1 | middle of the base bus |
| col | Metal1 | middle of the collector bus |
| e2 | Metal5 | C1's bottom plate |
| vg | Metal2 | stub above the ntap ring |
| vdd | Metal1 | ntap ring, left side |
| vss | Metal2 | middle of each vss rail |

## Simulated netlist

`make extracted` runs `signoff extract signoff/lna_core.toml lna_core`, which writes Magic's extraction of the core to `build/extracted/lna_core.spice`, and then `layout/merge_parallel.py`, which writes `build/extracted/lna_core_merged.spice`, the netlist that `signoff/lna.toml` simulates as the core's `extracted`. Magic lists the load as 50 separate PMOS fingers and the array as 80 separate npn13G2, each kind on the same four nets, and the core's wires carry capacitance only, so the devices of a kind see the same voltages. The script writes each group of such devices as one instance with m set to its count: the load as two instances of 25 fingers (the two source-drain orientations), each with its fingers' mean junction areas and perimeters, and the array as 16 instances of five units. Every wire capacitor is kept. sign-off simulates it only if it matches the schematic and holds at least half of the wiring capacitance that Magic finds. `signoff/lna_core.toml` still simulates Magic's netlist as it is.

The nominal circuit is the same. The kit scales a MOS's threshold and mobility mismatch with 1/sqrt(m w l), so the merged load draws the spread of its 25 fingers together. The kit's npn13G2 draws one area deviation per instance, sigma 10%, whatever its m, so in a mismatch sample the array's total area varies with sigma 2.5% in 16 instances against 1.1% in 80. With the units merged in fours or in twos, or the load left as it is, some benches lost their DC operating point (`doc/failures.md`); in fives none did. A 1.5 us stretch of the compression bench at tt took 35 to 46 s with the units merged in fours against 51 to 77 s on Magic's own, in ngspice runs beside other work on this machine (2026-12-27), and 33 s with the whole array in one instance, which would spread its area by 10%.

## Wiring resistance

Magic extracts capacitance only, so the resistance that every unit shares is worked out here by hand. The sheet resistances are the PDK's typical values from its parasitic extraction data: Metal1 0.110 ohm/sq, Metal2 to Metal5 0.088 ohm/sq. We take the feed at the pin, at the middle of each bus or rail, and give every unit the same current. The shared resistance is then the mean drop at the units divided by the total current. For a line fed from one end with n equal taps one step apart this is the step resistance times the sum of min(i, j) over all pairs, divided by n squared.

**Base.** A base strip is 0.092 ohm per um. From the bus to the first unit it runs 14.35 um (1.32 ohm), then 6.7 um (0.614 ohm) from unit to unit. Over the eight taps the sum of min(i, j) is 140, so a row presents 1.32 + 140/64 x 0.614 = 2.66 ohm, and the ten rows in parallel 0.266 ohm. The bus has four layers in parallel (0.0232 ohm/sq), so one row pitch of 8.4 um on 4 um is 0.049 ohm. Fed from its middle it adds 0.85 row pitches, 0.041 ohm. The base of every unit therefore shares 0.31 ohm, inside the 0.5 ohm allowed (0.04 dB of noise figure).

**Emitter.** A ground row conducts as 2.0 um of Metal2 and 0.84 um of Metal1 in parallel, 0.0329 ohm per um. It is fed from both rails, so each half carries four units at 3.85, 10.55, 17.25 and 23.95 um from its rail. The mean drop is 38.85 um x 0.0329 ohm/um = 1.28 ohm times one unit's current, which is 0.016 ohm for the whole array (0.021 ohm if the Metal1 under the band carried nothing). Each rail has three layers (0.0293 ohm/sq), so one row pitch is 0.031 ohm. Ten rows enter each rail at up to five pitches below and four above the pin, which adds 0.425 pitch, 0.013 ohm. The emitter path shared by the array is 0.029 ohm, under the 0.04 ohm allowed (a tenth of re/80).

**R_col.** The PDK's extraction data gives 9 ohm for one Via1 cut. At the vss end the head's current spreads through the 3.6 by 4.0 um Metal1 pad (about 0.03 ohm) into 56 cuts in parallel (0.16 ohm), and the rail carries it 1.2 um to the vss pin (0.004 ohm). At the col end the head sits inside the bus's Metal1, and the 64 bus cuts beside it (0.14 ohm) take it up to Metal2, 0.2 um from the col pin. The wiring therefore adds about 0.35 ohm to the 406 ohm of R_col, under 0.1%. Its 2.3 mA enters the rail beside the pin, so it adds nothing to the emitter path that the array shares.

## Wiring capacitance

The extraction (`signoff extract signoff/lna_core.toml lna_core`) gives the following, against the wire loads that the schematic carried before the core was drawn.

| net | extracted | schematic estimate |
|---|---|---|
| in | 151 fF to vss, 8 fF to col | 40 fF |
| col | 152 fF to vss, 71 fF to vdd, 22 fF to vg, 8 fF to in, 8 fF to e2, 0.6 fF to R_col's body | 60 fF |
| e2 | 46 fF to vss, 8 fF to col | 30 fF |

These figures are from the core with Cf of 14.8 um, C1 of 72 um and R_col (534.7 fF of wiring in all). Against the core with 9.6 and 54 um plates and no R_col, in is unchanged, col gained 3 fF to vss (mostly Cf's larger bottom plate) and 2 fF to e2, and e2 gained 21 fF to vss from C1's larger bottom plate. Magic also reports R_col's body as a floating net of its own, with 3.3 fF to vss and the 0.6 fF to col.

The ten base strips and ten collector strips, about 75 um each, carry most of the load on in and col. The load's finger metal adds the coupling from col to vdd and vg. On e2 it is nearly all the bottom plate of C1 facing the substrate. The extra load on col is more than offset by the load PMOS itself. In the schematic it carries the kit's pre-layout parasitic estimate and presents 454 fF at col (at 1 GHz with 1 V across it), while its extracted fingers present 222 fF, so C1/Ctot and the drive into the common-base stage did not drop. The 8 fF from in to col adds to Cf', and Ctot is lower, so with the first 9.6 um Cf the extracted core's Rin at 1.25 GHz fell from 48.0 to 45.7 ohm at tt. Cf was first reduced to 9.1 um square (126 fF), which brought Rin back to 47.9 ohm. The carrier case then read 1.506 V at ff_cold, -40 C, because the lower collector capacitance lets a 150 MHz carrier swing col further. C1 then went to 54 um square, which restored the collector capacitance, and Cf went back to 9.6 um to scale with it. The carrier case then read 1.476 V and S11 stayed at most -11.1 dB from 0.2 to 2 GHz at tt. The present 72 and 14.8 um plates and R_col come from the schematic's larger collector capacitance and its collector damping. With them drawn, the function row of the lna_core sign-off reads 17.12 to 18.22 dB over its four corners. On this extraction the sp bench reads S11 and S22 at most -8.48 dB from 0.2 to 2 GHz (ss_hot) with the input coil at 2.2 nH, and the carrier bench reads 1.214 V at ff_cold, -40 C, 2.2 V with a -35 dBm carrier and 1.389 V with a -30 dBm one (signoff sim runs).
