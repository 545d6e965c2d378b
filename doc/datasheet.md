# Jurvane datasheet

Jurvane is a 10-bit, 1 MS/s differential SAR ADC hard block on SKY130. It digitizes on-die voltage and droop sense nodes for a power controller, and it ships without offset trim, so its comparator offset sets how alike many instances read. One conversion takes 16 cycles of a 16 MHz clock. The input is sampled on the top plates of two binary arrays of 512 MIM units (10.2 pF a side), and a preamplified StrongARM comparator resolves one bit a cycle while the SAR logic moves one capacitor's bottom plates from vcm to the references, up on one side and down on the other.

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

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | one supply for the analog blocks and the logic |
| vinp, vinn | input | 0.4 to 1.4 V | full scale ±1.0 V differential about 0.9 V; each input samples about 10.7 pF (the array side with its extracted wiring, the sampler and the comparator's input; 10.66 pF held at tt in the model's block run of the last CI run, of which up to about 0.23 pF is metal-4 coupling over the MIM top plates that Magic over-counts) |
| vrefp, vcm, vrefn | input | 1.4, 0.9, 0.4 V | DAC references; vrefn also biases each sampler's isolated p-well, whose junction to the deep n-well on vdd loads vrefn with about 36 fF a sampler at tt (71 fF for both, up to 89 fF at ss_hot), computed from the kit's junction model on the drawn well's area and perimeter |
| ibias | input | 10 µA | current into the pin, taken by an NMOS diode |
| clk | input | 16 MHz | 50 % duty cycle |
| rst_n | input | | asserted asynchronously, released through a two-stage synchroniser |
| data[9:0] | output | | offset binary, 0 at -1.0 V and 1023 at +1.0 V |
| valid | output | | high for cycle 0, when data[9:0] takes a new code |

## Timing

A conversion is 16 clock cycles, counted from the rising edge at which valid rises. The array tracks the input for five cycles (312.5 ns) and holds it at the rising edge of cycle 5. The preamplifier starts half a cycle later. In cycles 6 to 15 the comparator decides one bit in the high half of each cycle, and at the falling edge the logic takes the decision and releases the next capacitor, which then settles in the low half. The code of a conversion appears on data[9:0] at the start of the next cycle 0, 11 cycles (687.5 ns) after its input was held.

```
cycle      0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  0
clk        ‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__
sample     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾____________________________________________‾‾‾‾
preamp_en  ______________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾______
latch_clk  ________________________‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾______
hold_cm[8] ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾______________________________________‾‾‾‾
hold_cm[7] ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾__________________________________‾‾‾‾
hold_cm[0] ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾______‾‾‾‾
valid      ‾‾‾‾____________________________________________________________‾‾‾‾
```

Cycle 6 decides data[9], and cycle 15 decides data[0], which moves no capacitor. hold_cm, up_p and up_n are internal, and they are shown because they set when the array moves.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | 0 to 100 C |
| Clock | 16 MHz, 50 % duty cycle |
| References | 1.4, 0.9 and 0.4 V, each from 50 Ω or less |
| Bias | 10 µA into ibias |
| Input source | 200 Ω or less a side |
| Power sequence | vdd up before vrefp, vcm and the inputs are driven, and kept up while they are |

With vdd down, the pfets whose sources sit on vrefp, vcm or an input have their n-wells on vdd, so those junctions conduct from each of these pins.

Every figure below comes from the sign-off corners: tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C), ss_hot (1.71 V, 100 C) and ff_hot (1.89 V, 100 C), with resistors and capacitors high at the slow corners and low at the fast one.

## Results

The table below is the last CI run, `.ci/run` on a clean clone of commit 7cd6b30, which ran `signoff run` on every configuration at the four corners (`make check`). `doc/datasheet.py` wrote it and the curves from that run's folder. A row with samples gives the range over its five fixed-seed mismatch samples. The offset sigma is taken over 30 samples at tt. The logic's rows have no process corner, so they stand in the tt column. The source says what was simulated. "Extracted" means a drawn layout with its capacitance extracted by Magic. "Transistors" is the whole converter or front end with every analog block extracted: comparator, samplers, drivers and capacitor arrays. "Model" is the real-number model, whose parameters come from block simulations of those same netlists at the same corner and sample.

The drawn cells' own rows ran in the same CI run on their own configurations. The array's step at a carry (array_dnl, at most 0.1 LSB in each of 30 mismatch samples at tt) read 0.098 LSB at worst. The comparator's start-up error referred to the input (at most 488 µV) read 0.055 µV at ss_hot, and its preamplifier's output common mode (at least 1.1 V) 1.136 V at ss_hot. Bit 8 of the drivers alone left 0.002 LSB at ss_cold 28 ns after release (at most 0.25 LSB). The sampler's even-part row (at most 0.6 ns) read 0.615 ns at ss_cold, a listed miss, and 0.31 to 0.40 ns at the other corners.

sampler_tau_spread is the one row of the converter's configuration that is missed. It is the one-sided spread of the track time constant over every 0.1 V from 0.4 to 1.4 V, and it stays unmet after three recorded attempts, because the peak near 1.1 V at the slow corners belongs to the pfet, which can be neither wider nor on another well. Of the time constant, only its even part about 0.9 V (sampler_tau_even) makes a third harmonic in the differential converter. sampler_hd3 is that part alone at 484 kHz and is not the converter's third harmonic, because the switches' turn-off adds a level-dependent error of its own that no row holds. The model's SNDR carries the effect. The stretch offset sigma of 1.5 mV is missed at 1.68 mV over these 30 samples, whose draws changed with the redrawn comparator's device order, and a 200-sample run of the same comparator outside CI gave 1.35 mV with 95 % bounds of 1.23 to 1.50 mV.

The usable input range is the full scale after the end-point gain error, 1/(1 + g) of ±1.0 V differential. The -0.5 dBFS sine's peak is 0.944 V, and the model's sine kept 10 codes or more from either end at every corner (model_code_margin rows).

<!-- results: written by doc/datasheet.py, do not edit by hand -->

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| offset_sigma | at most 2 | mV | 1.678 |  |  |  | extracted comparator |
| offset_sigma_stretch | stretch, at most 1.5 | mV | 1.678 |  |  |  | extracted comparator |
| decision_time | at most 10 | ns | 1.038 | 1.376 | 1.412 | 0.9026 | extracted comparator |
| input_noise | at most 0.4 | mV | 0.2008 | 0.1607 | 0.2114 | 0.2878 | extracted comparator, estimate |
| dc_error_typical | at most 1 | LSB | 0.296 |  |  |  | transistors, every analog block extracted |
| dc_error | at most 2 | LSB | 0.296 | 0.1596 | 0.292 | 0.1729 | transistors, every analog block extracted |
| gain_error | reported | % | 2.984 | 2.356 | 2.513 | 3.743 | transistors, every analog block extracted |
| power | at most 300 | uW | 80.18 |  |  |  | transistors, every analog block extracted |
| sndr | at least 56 | dB | 59.69 to 60.1 | 60.03 to 60.13 | 59.94 to 60.25 | 60.34 to 60.6 | model, from block runs with every analog block extracted |
| sndr_stretch | stretch, at least 58 | dB | 59.69 to 60.1 | 60.03 to 60.13 | 59.94 to 60.25 | 60.34 to 60.6 | model, from block runs with every analog block extracted |
| model_agreement | at most 1 | LSB | 0 | 0 | 0 | 0 | model against transistors |
| logic_bench | at most 0 |  | 0 |  |  |  | RTL and model in Icarus, no process corner |
| logic_reset | at most 0 |  | 0 |  |  |  | RTL in Icarus, no process corner |
| logic_setup_slow | at least 0 | ns | 0.3087 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_hold_slow | at least 0 | ns | 0.5857 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_setup_fast | at least 0 | ns | 1.573 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_hold_fast | at least 0 | ns | 0.1872 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_routing | at most 0 |  | 0 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| comparator_area | reported | um2 | 3487 |  |  |  | drawn layout, bounding box |
| preamp_gain | at least 7 |  | 9.463 | 10.22 | 8.785 | 7.637 | extracted comparator |
| msb_settling | at most 0.25 | LSB | 5.12e-05 | 0.005837 | 0.001126 | 5.12e-05 | extracted samplers, drivers and arrays |
| hold_drift | at most 0.1 | LSB | 0.00297 | 0.001843 | 0.007168 | 0.009011 | extracted sampler, drivers and array |
| sampler_tau_spread | at most 0.6 | ns | 1.199 | 2.131 | 1.906 | 0.7801 | extracted sampler, drivers and array |
| sampler_tau_even | reported | ns | 0.389 | 0.639 | 0.3779 | 0.2827 | extracted sampler, drivers and array |
| sampler_hd3 | reported | dBc | -70.51 | -66.96 | -89.16 | -71.38 | time constant alone, from the extracted sampler, drivers and array |
| residue_linearity | at most 0.3 | LSB | 0.2442 | 0.08913 | 0.1966 | 0.0967 | transistors, every analog block extracted |
| gain_error_limit | at most 4.8 | % | 2.984 | 2.356 | 2.513 | 3.743 | transistors, every analog block extracted |
| sampler_tracking | reported | LSB | 0.7466 | 1.82 | 1.374 | 0.4692 | extracted sampler, drivers and array |
| top_plate_cm_low | reported | V | 0.8921 | 0.8935 | 0.8941 | 0.8909 | transistors, every analog block extracted |
| top_plate_cm_high | reported | V | 0.8937 | 0.8947 | 0.895 | 0.8926 | transistors, every analog block extracted |
| carry_missing_codes | at most 0 |  | 0 | 0 | 0 | 0 | transistors, every analog block extracted |
| carry_error | at most 2 | LSB | 0.1875 | 0.1875 | 0.1875 | 0.4375 | transistors, every analog block extracted |
| carries_run_time | reported | s | 607.3 | 646 | 604.4 | 617.2 | transistors, every analog block extracted |
| convert_run_time | reported | s | 1045 | 1122 | 1126 | 1069 | transistors, every analog block extracted |
| sndr_fault_check | at least 56 | dB | 60.01 |  |  |  | model, from block runs with every analog block extracted |
| model_code_margin_low | reported | LSB | 14 | 17 | 16 | 10 | model, from block runs with every analog block extracted |
| model_code_margin_high | reported | LSB | 14 | 17 | 16 | 10 | model, from block runs with every analog block extracted |
| model_sfdr | reported | dB | 67.78 | 68.48 | 70.94 | 72.19 | model, from block runs with every analog block extracted |
| model_run_time | reported | s | 72.6 | 90.1 | 81.1 | 72.7 | model, from block runs with every analog block extracted |

| Corner | Gain error | Full scale, differential |
|---|---|---|
| tt | +2.98 % | ±0.971 V |
| ss_cold | +2.36 % | ±0.977 V |
| ss_hot | +2.51 % | ±0.975 V |
| ff_hot | +3.74 % | ±0.964 V |

<!-- end of results -->

## Curves

![DC error of the eight levels](inl.png)

![Model spectrum at the worst corner](spectrum.png)

![Comparator offset samples](offset.png)

![Comparator layout](comparator_layout.png)

![Capacitor array layout, one side](cdac_layout.png)

![Sampler layout](sampler_layout.png)

![Driver layout, one side](dac_drivers_layout.png)

## Area and power

| Block | Area | Source |
|---|---|---|
| Comparator | 3487 µm² (47.0 x 74.1 µm) | drawn layout, bounding box, CI run of commit 7cd6b30 |
| SAR logic | 4504 µm² core, 2397 µm² in 249 cells | OpenROAD flow, routed |
| Capacitor arrays | 27,672 µm², two sides of 81.1 x 170.5 µm (13,836 µm²) each | drawn layout, bounding box |
| Samplers | 1254 µm², two of 24.1 x 26.0 µm (627 µm²) each | drawn layout, bounding box |
| Drivers | 20,808 µm², two sides of 76.1 x 136.8 µm (10,404 µm²) each | drawn layout, bounding box |

| Power at 1 MS/s | Value | Source |
|---|---|---|
| Analog blocks, supply and reference inputs | 80.2 µW | transistors at tt, `convert` bench |
| SAR logic | 65.7 µW (46.6 µW at the slow corner) | OpenROAD flow's estimate at 16 MHz, fast corner, default activity |
| Total | 145.9 µW, against the 300 µW limit | sum of the two |

The logic's figure is the flow's estimate at its fast Liberty corner (ff, -40 C, 1.95 V), the larger of its two corners, with OpenSTA's default activity. The transistor figure is the average over 31 conversions from the supply and the three reference sources.
