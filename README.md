# Jurvane

Jurvane is a 10-bit, 1 MS/s differential SAR ADC hard block on SKY130. It reads on-die voltage and droop sense nodes for a power controller. The block ships without offset trim, so its main figure is the untrimmed comparator offset sigma, which must be 2.0 mV or less. It runs from one supply of 1.71 to 1.89 V over 0 to 100 C, with a 16 MHz clock, references of 1.4, 0.9 and 0.4 V and a 10 uA bias current. The full scale is ±1.0 V differential about 0.9 V (1 LSB is 1.95 mV), and a conversion takes 16 clock cycles.

```
 vinp ─[sampler]─┬─ top_p ─┐     ┌───────────── comparator ──────────────┐
                 │ cdac_p  ├────►│ preamp ─► StrongARM latch ─► SR latch ├──┐
 vrefp vcm vrefn─┤ drivers │     └──────▲─────────────▲──────────────────┘  │ decision
                 │ cdac_n  ├────►       │ preamp_en   │ latch_clk           │
 vinn ─[sampler]─┴─ top_n ─┘            │             │                     │
       ▲ sample    ▲ hold_cm, up_p, up_n│             │                     │
       └───────────┴────────────────────┴─ sar_logic ─┴◄────────────────────┘
                                        ▲ clk, rst_n  └─► data[9:0], valid
```

The input is sampled on the top plates of two binary arrays of 512 MIM units of 3 x 3 um each (10.2 pF a side). A resistively loaded NMOS preamplifier and a StrongARM latch resolve one bit a cycle, and each bit moves one capacitor's bottom plates from vcm to the references, up on one side and down on the other. The first bit needs no switching.

## Results

Every figure below comes from the last CI run, `.ci/run` on a clean clone of commit 7cd6b30, whose `make check` ran `signoff run` on `signoff/cdac.toml`, `signoff/comparator.toml`, `signoff/dac_drivers.toml`, `signoff/jurvane.toml` and `signoff/sampler.toml` at the corners tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C), ss_hot (1.71 V, 100 C) and ff_hot (1.89 V, 100 C), with resistors and capacitors high at the slow corners and low at the fast one. The worst corner is named. Every analog block (comparator, samplers, drivers and capacitor arrays) is simulated on its extracted layout (capacitance only) wherever it appears, in the whole converter and in the model's block runs too. The datasheet (`doc/datasheet.md`) gives every row at every corner from the same run.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Comparator offset sigma, untrimmed | at most 2.0 mV (stretch 1.5 mV) | 1.68 mV, stretch missed | tt, 30 fixed-seed mismatch samples (200 samples outside CI: 1.35 mV) | extracted layout |
| Decision time at 1 mV overdrive | at most 10 ns | 1.41 ns | ss_hot | extracted layout |
| Comparator input noise (estimate) | at most 0.4 mV rms | 0.29 mV | ff_hot | extracted layout, .noise of the preamplifier plus a latch estimate |
| DC error of eight inputs after an end-point fit | at most 1 LSB at tt | 0.30 LSB | tt | whole converter, every block extracted |
| DC error of eight inputs after an end-point fit | at most 2 LSB | 0.30 LSB | tt (0.16 to 0.29 LSB at the others) | whole converter, every block extracted |
| End-point gain error | reported | 2.4 to 3.7 % | ss_cold to ff_hot | whole converter, every block extracted |
| Power from the supply and references at 1 MS/s | at most 300 uW | 80.2 uW | tt | whole converter, every block extracted |
| SNDR of a -0.5 dBFS sine at 499.756 kHz | at least 56 dB (stretch 58 dB) | 59.69 dB, stretch met | tt, 5 fixed-seed samples at each corner (59.69 to 60.60 dB over all 20) | model |
| Model against transistor codes, eight levels | at most 1 LSB | 0 LSB | every corner | model with its noise off, and the whole converter |
| Logic bench | no failure | 0 failures in 220 conversions | no corner | RTL in Icarus, inside the model with ideal parameters |
| Unknown outputs after reset | none | 0 | no corner | RTL in Icarus |
| Setup and hold slack, slow and fast | at least 0 ns | 0.309 ns setup (slow), 0.187 ns hold (fast) | the flow's slow and fast Liberty corners | the routed logic |
| Detailed-route violations | none | 0 | | the routed logic |

The offset's stretch row was met at 1.28 mV in the previous CI run and is missed now, with the binding 2.0 mV row still met. The redrawn comparator's extraction lists its devices in another order, and ngspice draws the mismatch in device order, so each of the 30 seeds is another circuit than before. With the new extraction's devices put back in the old order, the same 30 seeds gave 1.30 mV against 1.29 mV on the old layout, and 200 samples of the new comparator gave 1.35 mV, with 95 % bounds of 1.23 to 1.50 mV (design review, Offset with 200 samples). The stretch row gates nothing and has no pending row.

| Cell | Area (bounding box) | Size |
|---|---|---|
| Comparator | 3487 um2 | 47.0 x 74.1 um |
| Capacitor array, one side | 13,836 um2 | 81.1 x 170.5 um |
| Drivers, one side | 10,404 um2 | 76.1 x 136.8 um |
| Sampler, one input | 627 um2 | 24.1 x 26.0 um |
| SAR logic | 4504 um2 core | OpenROAD flow, routed |

The drawn analog cells add up to 52,221 um2 for both sides. The converter takes 80.2 uW on its transistors at tt (supply and reference inputs, the `convert` bench) and the logic 65.7 uW by the OpenROAD flow's estimate at its fast Liberty corner (46.6 uW at the slow one), 145.9 uW in all against the 300 uW row.

The SAR logic itself runs in every whole-converter simulation, through d_cosim and Verilator. Two rows of our own are missed and listed with their reasons in `signoff/pending`: the converter's one-sided track time-constant spread, which is unmet after three recorded attempts, and the sampler's own even-part row at ss_cold, by 15 ps. So `make check` ends `SIGNOFF OPEN` on the converter's and the sampler's configurations and `SIGNOFF PASS` on the array's, the comparator's and the drivers'.

Rows and figures of our own, from the same run:

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Array step at a carry, largest over bits 1 to 8 | at most 0.1 LSB in every sample | 0.098 LSB | tt, sample 9 of 30 | extracted array, in its own configuration |
| Comparator start-up, output error 25 ns after preamp_en at +-1 mV, referred to the input | at most 488 uV | 0.055 uV | ss_hot | extracted comparator, in its own configuration |
| Preamplifier output common mode | at least 1.1 V | 1.136 V | ss_hot | extracted comparator, in its own configuration |
| Bit 8 of the drivers alone into a kit MIM of its load, distance from the final value 28 ns after release | at most 0.25 LSB | 0.002 LSB | ss_cold | extracted drivers, in their own configuration |
| Even part of the sampler's track time constant about 0.9 V, into a kit MIM of one array side | at most 0.6 ns | 0.615 ns, missed (listed) | ss_cold (0.31 to 0.40 ns at the others) | extracted sampler, in its own configuration |
| Settled residue less the ideal one, deviation from its end-point line over eleven levels | at most 0.3 LSB | 0.24 LSB | tt (0.09 to 0.20 LSB at the others) | front end, every block extracted |
| End-point gain error, so that full scale stays above the -0.5 dBFS sine | at most 4.8 % | 3.74 % | ff_hot | whole converter |
| Preamplifier gain | at least 7 | 7.64 to 10.22 | ff_hot to ss_cold | extracted comparator |
| Missing codes at the carries into 256, 512 and 768 | none | none | every corner | whole converter |
| Largest distance of a carry's edge from the end-point line | at most 2 LSB | 0.44 LSB | ff_hot (0.19 LSB at the others) | whole converter |
| 256-unit step, distance from its final value 28 ns after release | at most 0.25 LSB | 0.006 LSB | ss_cold | extracted samplers, drivers and arrays |
| Held top plate, change between cycles 6 and 15 with a moving input | at most 0.1 LSB | 0.009 LSB | ff_hot | extracted sampler, drivers and array |
| Sampler track time-constant spread over eleven levels from 0.4 to 1.4 V, one side | at most 0.6 ns | 2.13 ns, missed at every corner (listed, three attempts) | ss_cold (0.78 to 1.91 ns at the others) | extracted sampler, drivers and array |
| Model SNDR at tt with no mismatch sample (the array fault's row) | at least 56 dB | 60.01 dB | tt | model |
| Sampler tracking of a near-Nyquist sine after offset, gain and delay | reported | 0.47 to 1.82 LSB | ss_cold | extracted sampler, drivers and array |
| Model SFDR, no mismatch sample | reported | 67.8 to 72.2 dB | tt | model |
| Codes between the model sine's end codes and 0 or 1023, no mismatch sample | reported | 10 to 17 | ff_hot | model |
| Top-plate common mode at the comparator's decisions | reported | 0.891 to 0.895 V | all corners | whole converter |
| Convert bench, analysis time a corner on one thread | reported | 1045 to 1126 s | ss_hot | |
| Carries bench, wall time a corner on one thread | reported | 604 to 646 s | ss_cold | |
| Model bench, wall time a run on one thread | reported | 73 to 90 s | ss_cold | |

The sampler's track time constant at every corner, from the `sampler` bench in the same run (one side, with the other input driven as its mirror about vcm):

| Corner | One-sided spread | Even part about 0.9 V | Third harmonic of the time constant alone at 484 kHz, -0.5 dBFS |
|---|---|---|---|
| tt | 1.20 ns | 0.39 ns | -70.5 dBc |
| ss_cold | 2.13 ns | 0.64 ns | -67.0 dBc |
| ss_hot | 1.91 ns | 0.38 ns | -89.2 dBc |
| ff_hot | 0.78 ns | 0.28 ns | -71.4 dBc |

The one-sided track time-constant spread is the row that stays unmet. The sampler's nfet sits in a deep n-well with its p-well on vrefn, which took the worst spread from 2.54 to 2.19 ns on the schematic sampler (2.13 ns drawn, in the run above), and widening the nfet to 120 and 170 um moved it by less than 0.05 ns, because the peak near 1.1 V at the slow corners is the pfet's. The pfet can be neither wider nor on another well: a 224 um pfet took the sampler's share of the gain error at ff_hot to 5.9 %, and on a vrefp well it leaked onto the held plate and conducted at power-up with the references absent. The three eleven-level attempts are recorded in the design review (Sampler redesign for the track time constant) and in the row's `out_of_reach` entry, and the row stays printed as unmet with its best figure. In the differential converter, of the time constant, only the even part about 0.9 V makes a third harmonic, and the switches' turn-off adds more. The even part is what the sampler's own row holds to 0.6 ns. The model's time constants come from the same eleven levels, taken by the same area method as the sampler bench, so its SNDR carries the effect, while its SFDR leaves out part of the switches' error and is no bound on the converter's.

### Front end

The residue bench (`benches/residue.sp`) holds eleven unequally spaced DC levels over ±0.95 V on both samplers, arrays and drivers with the comparator attached, in the real sample and preamp_en timing. A first pass sets the drivers from sources to each level's ideal code and reads the plates once they are held, before the preamplifier starts, and again at the ideal code, which gives the array's scale against the ideal DAC. The second pass sets each level's balanced code, the ideal code of its held difference over that scale, and reads the differential top plates just before the last decision would be taken, with the preamplifier on and the plates within about 1 LSB of balance (printed as `balance_error_lsb`). The ideal code alone ignores the gain error and left the plates up to 16 LSB apart at ±0.95 V. Bit 0 of a code switches nothing, so `benches/residue_post.py` subtracts the ideal residue Vin - Vdac(D) before it fits the end-point line and reports the largest deviation and the fitted gain.

The sampler's nfet opens two inverter delays after sample falls and its pfet three. When the pfet opened first, its channel charge ran back to the input through the still conducting nfet by an amount that depended on the input, and the residue bowed by 0.55 LSB at tt and 0.83 LSB at ff_hot.

### Major carries

The eight DC inputs lie far from the major carries, so the carries bench (`benches/carries.py` around `benches/carries.sp`) converts next to them on the same top level as convert. It runs one ngspice session, whose transient stops after every code so that the script can pick the next input. Two conversions at the middles of codes 128 and 896 place the end-point line. For each of codes 256, 512 and 768 we then bisect the input over 3 LSB either side of the line's edge into the code, and every conversion tells whether the code is below, at or above it. The search ends when both edges of the code lie in brackets of 0.375 LSB, and the middle of each bracket is taken as the edge. A code that is still not seen when the bracket has closed below 0.1 LSB counts as missing. A healthy edge can lie close to 1 LSB from the line, because the end points are quantized and the transfer bows, hence the window of 3 LSB. The bench took 21 conversions a corner in the last CI run, and each edge is placed within 0.19 LSB.

| Corner | Missing codes | Largest edge distance from the line | Conversions | Wall time |
|---|---|---|---|---|
| tt | 0 | 0.19 LSB | 21 | 607 s |
| ss_cold | 0 | 0.19 LSB | 21 | 646 s |
| ss_hot | 0 | 0.19 LSB | 21 | 604 s |
| ff_hot | 0 | 0.44 LSB | 21 | 617 s |

### Model

The SNDR rows are judged on a real-number model of the converter (`model/jurvane_model.sv`) that wraps the same `rtl/sar_logic.sv` and runs in Icarus. Each side's top plate follows its input through a first-order lag whose time constant depends on the plate's level, taken from the sampler at that corner, so the sampler's input-dependent tracking error is in every sample. When sample falls, each side holds its plate with kT/C noise from its own measured capacitance, and the front end's residue term is added at the held differential level. From then on a side's plate is its held value plus, for every released capacitor, the capacitor's measured weight times its bottom plate's step from vcm, less the part of the last capacitor's step that has not settled when the latch fires. The comparator compares the plates' difference with its offset (the input at which its decision turns to 1) after adding a Gaussian input noise, and answers after t(v) = t(1 mV) + tau ln(1 mV / |v|), never faster than its large-signal delay. An answer that would come after latch_clk falls is never made, and the register takes the previous decision again.

The `model` bench (`benches/model.py`) takes every parameter from block simulations at its own corner and mismatch sample, through the cells that signoff gives it. `benches/model_comparator.py` searches the offset by bisection within one transient, times decisions at 1 mV, 100 uV and 100 mV beyond it, and estimates the noise as `comparator_noise` does. `benches/model_frontend.py` runs one transient of both samplers, both array sides of the top level (the subcircuit `jurvane_side` in `spice/jurvane.spice`, so a wiring slip there reaches the model) and the comparator's input. It releases the capacitors one a cycle with the preamplifier off to read each one's weight and its settling at the latch edge, pushes a known charge into each held plate for the capacitance, steps each top plate by 10 mV at every 0.1 V from 0.4 to 1.4 V for the track time constants, and holds each level with the preamplifier on and the drivers at the code that a successive approximation over the measured weights picks from the held plates, so that the plates sit near balance. The settled top plates less what the held input and the weights give is the residue term. The weights are read with the preamplifier off, because its pair takes charge from the plates by an amount that depends on how far apart they are, while every decision that matters is taken near balance, where the residue term holds what the pair takes. The model then converts a coherent 4096-point sine at -0.5 dBFS in bin 2047 (499.756 kHz at 1 MS/s), and `benches/spectrum.py` gives SNDR, SFDR, ENOB and the distance of the sine's end codes from 0 and 1023.

The `agreement` bench runs the same block simulations, converts the eight DC levels of `convert` once each on the transistors (the whole top level with the logic through d_cosim) and on the model with its noise off, and prints the largest code difference.

## Comparator layout

![Comparator layout](doc/comparator_layout.png)

The comparator is drawn by `layout/comparator.tcl`, which places the kit's Magic device generators at hand-written coordinates and wires them with plain boxes. The preamplifier and the latch share one vertical axis of symmetry. At the bottom is the tail mirror, with the diode in the middle, two units on each side and a dummy at each end. Above it are the tail switch and the input pair, whose 24 fingers of 4 x 0.5 um form a cross-coupled ABBA in two rows with a dummy at each row end. The dummies' gates are tied off to vss (M51 and M52), because dummies shorted to the preamplifier's outputs slowed their recovery from a large input. A vss track on metal 2 runs between each pair row's near gate track and the output bus beside it, and the inputs' metal 3 runs 2 um outside the outputs', because the preamplifier's gain multiplies any coupling from its outputs back onto the top plates about eleven times. The load resistors follow as 14 stripes of 17.56 um in the order D A B B A A B B A A B B A D, six stripes in series for each load, and the schematic holds the same six stripes with their heads, 30.49 kohm at ss_hot. pre_p and pre_n leave the loads on equal wiring under a vdd strap drawn symmetrically about the axis. The latch sits on top, with the StrongARM in the middle, the two halves of the set-reset latch mirrored on either side of it and the clock and enable buffers at the left end. The clock comes down the axis on metal 4, because a fraction of a femtofarad of unequal clock coupling onto the latch nodes was enough to turn a 1 mV decision (see the design review). Across the axis the latch nodes cross on tracks 3 and 5 on either side of the clock on track 4, with set and reset on the outer tracks 1 and 7, and latch_p's crossing runs 0.5 um past its drain so that both nodes see the same clock coupling.

`make` writes build/layout/comparator.gds, and `make comparator-picture` redraws the picture above from it. The comparator's own configuration, `signoff/comparator.toml`, holds the layout to DRC, LVS and the decision-time row on the extraction, with two rows of our own at every corner: the preamplifier's output common mode (at least 1.1 V, so that the latch's input pair has its headroom at ss_hot) and its start-up (`comparator_startup`: the preamplifier is enabled from its off state with the conversion's timing at +1 mV and -1 mV, and the output's distance from its settled value 25 ns later, referred to the input, must stay under a quarter LSB, 488 uV, because only the first decision sees it).

## Capacitor array layout

![Capacitor array layout, one side](doc/cdac_layout.png)

Each array side is one cell, drawn by `layout/cdac.tcl` and placed twice at the top level. The 512 units of 3 x 3 um sit on a grid of 16 columns by 32 rows at a pitch of 4.5 by 4.8 um, inside a ring of 100 dummy units whose plates are both on vss. Every unit of a bit has a partner placed point-symmetrically about the centre of the grid, so a linear gradient across the array leaves every weight unchanged. Columns 0 to 6 hold bits 8, 7, 8, 6, 8, 7 and 8, and columns 15 to 9 mirror them. The two middle columns hold bits 5 to 0 and the dummy unit that stays on vcm, with bit 0 and that dummy on the two centre sites.

The top plate (capm) of each unit is contacted by one via3 at its centre and joined on metal 4 by a strap 0.33 um wide down each column, the narrowest that the via3 enclosure allows, with a bar of the same width across the top row. The top plate leaves through a gap in the top of the ring. A narrow strap matters because Magic takes metal 4 over capm as coupling to the metal 3 bottom plate beneath, which the real capm shields. The earlier 2.61 um pad over every unit put about 1.25 fF of wiring between each unit's plates in the extraction, most of it this false coupling, and now the array extraction gives 0.645 fF a unit (165 fF from the top plate to bot8's 256 units, against 319 fF before, in `signoff run signoff/cdac.toml` on commit 293f55c). `make cdac-unit-coupling` extracts one unit alone with one row pitch of strap by the same rules, and reads 0.50 fF from top to bottom, of which 0.45 fF lies over capm. Take these figures as an over-estimate: up to about 0.23 pF of each side's extracted capacitance is coupling that the silicon does not have, which makes the simulated input capacitance about 2 % high and the gain error and the track time constant about as much pessimistic.

The bottom plates are metal 3, each with a strip below its capm that carries the via2, clear of capm. In the outer columns each bit's plates are joined by one metal 2 track under the column, which also fills the gaps between units, so the top plate sees its own units' bottom plates there rather than the substrate. In the middle columns each unit has a metal 2 tile of its own that drops to a metal 1 lane, so that every unit of every bit sees the same wiring. The ports bot8 to bot0 and vcm come out on metal 1 buses below the ring, and a substrate tap under the ring's top row is tied to vss.

One side measures 81.1 by 170.5 um (13,836 um2), 27,672 um2 for both. `make` writes build/layout/cdac.gds, and `make cdac-picture` redraws the picture above from it. The array's own configuration, `signoff/cdac.toml`, holds the layout to DRC, LVS and extraction, and holds the row `array_dnl` on the extraction in every one of 30 mismatch samples at tt, at most 0.1 LSB. The `cdac_weights` bench sets the top plate to vcm with an initial condition and leaves it floating, then moves each of the ten groups (the nine bits and the dummy unit) from vcm to vrefp in turn, through 50 ohm with 100 ps edges. A group's weight is its top-plate step as a share of the sum of all ten steps, times 512, so the top plate's own parasitic cancels. The step at the carry into bit k is that bit's weight less the sum of every lower group, which is zero for an ideal array, and `array_dnl_lsb` is its largest magnitude over bits 1 to 8. A known charge pushed into the floating top plate at the end gives the absolute scale, from which the bench prints `top_parasitic_ff`, the top plate's capacitance to nodes that do not switch.

## Sampler layout

![Sampler layout](doc/sampler_layout.png)

Each input has one sampler, drawn by `layout/sampler.tcl` and placed twice at the top level. The nfet's 17 fingers of 5 um sit in an isolated p-well in the middle of a deep n-well, with a p-well tap strip on each side joined to the port `pwell`, which the top level ties to vrefn. An n-well ring on vdd laps the deep well's edge. The pfet's 8 fingers of 7 um stand beside it in an n-well joined to the ring, and the four gate inverters form a row underneath, closed by a substrate tie on vss that also runs round the deep well and the pfet. Both switches carry metal 1 on the upper part of their in strips and the lower part of their out strips only, where the buses pick them up, because full-length metal on every strip coupled in to out by 22.9 fF.

Even so, the extraction couples in to out by 10.6 fF, mostly between the source and drain strips of the 141 um of fingers, and an open switch then passes about 0.1 % of the moving input onto the held plate (0.63 to 0.87 LSB of drift over the conversion). The coupling grows with the switch's width, so it is cancelled instead: each sampler has a port `opposite`, which the top level ties to the other side's input, and the cell draws 11 interdigitated local-interconnect strips on field oxide between `opposite` and `out`, with the same gaps as the nfet's and pfet's strips and their length trimmed so that the extraction gives 10.61 fF against the switch's 10.60 fF. For a differential input the two couplings cancel on each top plate, and the drift is 0.009 LSB at worst (ff_hot, in the CI run named under Results). The replica adds 3.2 fF from each top plate to vss.

With its p-well on vrefn the nfet keeps a source-to-body voltage of at most 0.5 V over the 0.4 to 1.4 V range, so it loses most of its body effect in the middle of the range where the gate is weakest, and its junctions stay reverse biased over the whole range and at power-up with the references at 0 V. The pfet's well stays on vdd, because on vrefp its off gate would sit only vdd - 1.4 V above a plate held at 1.4 V. One sampler measures 24.1 by 26.0 um (627 um2). `make` writes build/layout/sampler.gds, and `make sampler-picture` redraws the picture above. The sampler's own configuration, `signoff/sampler.toml`, holds the layout to DRC, LVS and extraction and holds the row `sampler_tau_even` (below) on the extraction.

## Driver layout

![Driver layout, one side](doc/dac_drivers_layout.png)

The nine drivers of one array side are one cell, `dac_drivers`, drawn by `layout/dac_drivers.tcl` and placed twice at the top level. Its schematic, `spice/dac_drivers.spice`, is typed out by `spice/dac_drivers.py`, because each bit's switch widths differ and netgen matches no subcircuit parameters. Each driver is one row, bit 8 at the top, with pfets over nfets, one gate a column, and its nets on metal 3 tracks in the gap between them. The four switches sit at the right end of each row, as fingers of at most 3 um. Each bit's bottom plate leaves upwards on metal 4 at the right, beside the vrefp, vrefn and vcm lines, and hold_cm and up come in from below on metal 4 at the left, so the side that faces the array carries the bottom plates and references and the opposite side the logic's inputs. Each row has a substrate tie on vss and an n-well tie on vdd.

One side's drivers measure 76.1 by 136.8 um (10,404 um2). `make` writes build/layout/dac_drivers.gds, and `make dac-drivers-picture` redraws the picture above. Their own configuration, `signoff/dac_drivers.toml`, holds the layout to DRC, LVS and extraction and holds the row `driver_settling`: bit 8 is released up and down into a kit MIM of 5.88 pF (bit 8's 256 units and the 0.80 pF of wiring on bot8 in the array's extraction, with the MIM's other plate on vss so that the whole load sits on the driver), and its distance from the final value 28 ns after release must stay under 0.25 LSB at every corner.

## Logic

The SAR logic (`rtl/sar_logic.sv`) counts 16 clock cycles a conversion. Rising edges step the counter, sample and the output code, and falling edges take each decision and release the matching capacitor. latch_clk comes from a clock gate (`rtl/clock_gate.sv`). In synthesis it is the kit's sky130_fd_sc_hd__dlclkp_1, whose latch is open while clk is low, and in simulation the same latch and AND gate are written out. Its enable is a falling-edge register, so latch_clk is exactly the high half of cycles 6 to 15. A reset asserted during a latch pulse lets that one pulse run to the falling edge.

`flow/run.sh` runs the stock OpenROAD flow on sky130hd with `flow/config.mk` and `flow/constraint.sdc`, at a period of 62.5 ns with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate, early and late. The flow's final step also writes the worst setup and hold slack of each corner (`flow/corner_report.tcl`), and `flow/figures.py` reads them, the detailed router's last violation count (checked against its DRC report), the power of both corners and the area. Under signoff the flow works in `$SIGNOFF_DIR`, and `make logic-flow` runs it by hand in build/flow/orfs. The ports are timed against the analog side as follows.

| Port | Budget | Reason |
|---|---|---|
| latch_clk | at most 2 ns after clk | part of the decision's budget |
| decision | arrives 0.5 to 12.5 ns after a rising edge | 2 ns to latch_clk, at most 10 ns to decide and 0.5 ns for the comparator's output stage. It is taken at the falling edge. |
| hold_cm, up_p, up_n, sample, preamp_en, data, valid | 28.5 ns of output delay against the next rising edge | the array settles for 28 ns and the driver takes 0.5 ns before latch_clk rises, which leaves the logic 2.75 ns after a falling edge |
| rst_n | 10 ns to the synchroniser, no hold check | released through the two-stage synchroniser |

The reset bench (`benches/logic_reset.sv`, run by `benches/logic_reset.sh` in Icarus) starts with every register unknown and stops with an error if any output but latch_clk is known before the first clock edge, because a starting value in the RTL would hide a missing reset. It asserts rst_n in the high half of the third cycle and releases it in a low half four cycles later. It samples every output bit each nanosecond from the falling edge after the assertion, when the clock gate has taken its reset enable, until 40 cycles after the release, and counts the bits that were ever x or z. `make test` also runs it on copies of the RTL where data loses its reset (10 unknown bits expected) and where hold gets a starting value (the bench must stop).

The figures below come from `NUM_CORES=3 signoff sim signoff/jurvane.toml logic_flow --out build/sim_flow` and `signoff sim signoff/jurvane.toml logic_reset --out build/sim_reset` on commit 94ec1eb. The flow took 97 s of wall time on 3 cores, and the CI run of commit e414dcf printed the same figures.

| Figure | Limit | Result |
|---|---|---|
| Worst setup slack, slow corner | at least 0 ns | 0.309 ns (up_p[1], 2.75 ns after a falling edge) |
| Worst hold slack, slow corner | at least 0 ns | 0.586 ns |
| Worst setup slack, fast corner | at least 0 ns | 1.573 ns |
| Worst hold slack, fast corner | at least 0 ns | 0.187 ns (removal of count[3] after the synchroniser) |
| Detailed-route violations | none | 0 |
| Power estimate at 16 MHz | reported | 46.6 uW slow, 65.7 uW fast |
| Core area | reported | 4504 um2, with 2397 um2 in 249 cells (taps included) |
| Output bits unknown in reset and for 40 cycles after release | none | 0 |

The power comes from OpenSTA's default activity, with the clock toggling every half period and every input in 10 % of the cycles, propagated through the logic. The clock tree and the registers' clock pins take most of it.

The logic bench (`benches/logic_bench.sv`, run by `benches/logic_bench.sh` or `make logic-bench`) drives the logic through 220 whole conversions in Icarus, inside the real-number model with its ideal parameters (`tests/cases/model/ideal.params`) and its noise off. Every code is then known from the ideal quantizer, floor(vd / LSB + 512) limited to 0 and 1023, because each DC level sits a quarter, half or three quarters of an LSB into its code. The levels include inputs of 1.01 to 1.2 V beyond either end of full scale, the end codes, mid-scale and both sides of every carry into a multiple of 128, and the rest are random with a fixed seed. In the middle of every half cycle we compare every output with the conversion timing, counted from the edge at which the synchroniser releases the logic. Every edge of an output must fall on a clock edge and give the value expected for the half cycle that it starts, so a glitch fails even when it lasts no time. On the released capacitors up_n must match both the expected code and the comparator's answers, and up_p must be its inverse. Six resets are asserted at random moments of random cycles, and the frame that follows each release must already be right in sequence and code. The bench prints `failures = N`, and the script fails when the run stopped early or checked fewer conversions than planned. Its last run printed `conversions = 220`, `checks = 92700` and `failures = 0` in under 2 s. With the planted fault `tests/faults/logic_skip_bit.patch`, which never takes bit 0 into the result, it printed `failures = 3753`.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | one supply for the analog blocks and the logic |
| vinp, vinn | input | 0.4 to 1.4 V | full scale ±1.0 V differential about 0.9 V, about 10.7 pF sampled load on each (10.66 pF in the model's block run at tt of the CI run named under Results), and each input also reaches the other side's top plate through its sampler's 10.6 fF feedthrough replica |
| vrefp, vcm, vrefn | input | 1.4, 0.9, 0.4 V | DAC references |
| ibias | input | 10 uA | current into the pin, taken by an NMOS diode |
| clk | input | 16 MHz | 50% duty cycle |
| rst_n | input | | asynchronous assert, released through a two-stage synchroniser |
| data[9:0] | output | | offset binary, 0 at -1.0 V and 1023 at +1.0 V |
| valid | output | | high for cycle 0, when data[9:0] takes a new code |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: comparator, sampler |
| layout | the comparator's, the sampler's, the drivers' and the capacitor array's layouts as Magic scripts, the lone array unit, and the scripts that draw their pictures |
| spice | top level (jurvane), the generated drivers of one array side (dac_drivers, from dac_drivers.py), the generated capacitor array (cdac, from cdac.py) and the logic's d_cosim subcircuit |
| rtl | sar_logic and its clock gate in SystemVerilog, and the Verilator wrapper for d_cosim |
| model | the converter's real-number model and its spectrum testbench |
| flow | the OpenROAD flow's settings, constraints and script, and the reader of its reports |
| benches | ngspice decks, the post scripts of convert and residue, the carries, model and agreement benches with their block runs and spectrum, and the logic's reset and self-checking benches |
| tools | gm/Id table package in Tcl, its sweep, the check of the tables against the sweep data and the comparator sizing script (tools/gmid), and the offset sigma's bounds (sigma_bounds.py) |
| signoff | the configurations of the converter, the comparator, the sampler, the drivers and the array, the crossings run, the locked limits and the pending list |
| tests | unit tests, with their inputs in tests/cases |
| doc | datasheet with its curves and the script that draws them, design review, layout pictures |

## Building and testing

The build needs the tools of the chip machine image: ngspice 45 with d_cosim, xschem, Magic, Verilator, Icarus Verilog, the OpenROAD flow under `$FLOW_HOME`, Tcl 8.6 with tcltest, Python 3 with NumPy and matplotlib (which `.ci/run` installs) and the SKY130 PDK under `$PDK_ROOT`. It also needs `signoff`, the project's sign-off command. `signoff` is a tool the project needs but does not contain, and only `SIGNOFF PASS`, the last line of its run, means signed off.

```
make            # gm/Id tables, netlists and the d_cosim library under build/
make test       # unit tests
make check      # the test command: unit tests, then signoff run on each configuration in signoff/
make datasheet  # the datasheet's curves and results table from build/signoff/jurvane after make check
```

`make check` is what CI runs (`.ci/run`). On a clean clone of commit 7cd6b30 with HOME unset, `.ci/run` took 40 minutes 36 seconds on 8 cores and 264 CPU-minutes (262.4 user, 1.6 system), which is over the project's budget of 30 minutes and 180 CPU-minutes, and a 2-core machine would need about 130 minutes. A second run, on a clean clone of commit b53d170 after the layout scripts' clean-up (every GDS unchanged) and the documents, exited 0 with the same verdicts in 42 minutes 58 seconds and 287 CPU-minutes. The extracted drivers and samplers made every converter bench 55 to 65 % slower than with their schematics: the four convert runs took 1045 to 1126 s each on one thread, the four carries runs 604 to 646 s, the 24 model runs 73 to 116 s, and the four sampler runs about 7 minutes. The budget is listed in `signoff/pending` (row `ci_budget`), and the design review's note on the run time gives what was measured. It ended `SIGNOFF PASS` on the array's, the comparator's and the drivers' configurations and `SIGNOFF OPEN` on the converter's and the sampler's, where every planted fault was caught. A row that is not met yet stands in `signoff/pending` with its reason, is still run and printed, and leaves the run at `SIGNOFF OPEN`. To run one bench at one corner while designing, use `signoff sim signoff/jurvane.toml BENCH --corner tt`. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (`signoff/crossings/crossings.toml`), outside CI, with a power-up case (`benches/power_up.sp`: vdd present, the references ramping from 0 V, an input at 1.4 V) whose row holds the current that an input supplies under 1 nA. Its last figures are in the design review.

`make offset-200` runs 200 fixed-seed samples of `comparator_offset` at tt on the extracted comparator (about 65 minutes on 2 cores) and prints the sigma with its 95 % bounds. Its last figures are in the design review. `make cdac-picture`, `make comparator-picture`, `make sampler-picture` and `make dac-drivers-picture` redraw the layout pictures, and `make cdac-unit-coupling` extracts one array unit alone (see Capacitor array layout).

`make comparator-sizing` prints the comparator's preamplifier sizes from the gm/Id tables, with the rule behind each choice. It exits 1 while a target is missed on the tables, as the headroom and mirror-ratio targets are now (see Design review, section Design failures met on the way).
