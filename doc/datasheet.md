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
| vinp, vinn | input | 0.4 to 1.4 V | full scale ±1.0 V differential about 0.9 V; each input samples about 11.0 pF (the array side with its extracted wiring, the sampler and the comparator's input; 11.02 pF held at tt in the model's block run of the last CI run) |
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

Every figure below comes from the sign-off corners: tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C), ss_hot (1.71 V, 100 C) and ff_hot (1.89 V, 100 C), with resistors and capacitors high at the slow corners and low at the fast one.

## Results

The table below is the last CI run, `.ci/run` on a clean clone of commit 679f9fe, which ran `signoff run signoff/jurvane.toml` at the four corners (`make check`). `doc/datasheet.py` wrote it and the curves from that run's folder. A row with samples gives the range over its five fixed-seed mismatch samples. The offset sigma is taken over 30 samples at tt. The logic's rows have no process corner, so they stand in the tt column. The source says what was simulated. "Extracted comparator" is the comparator's drawn layout with its capacitance extracted. "Transistors" is the whole converter or front end with the extracted comparator and capacitor arrays, and the sampler and the drivers as schematics with estimated wire loads. "Model" is the real-number model, whose parameters come from block simulations of those same netlists at the same corner and sample. The array's own row, array_dnl (at most 0.5 LSB), is held in the array's configuration and read 0.011 to 0.016 LSB on its extraction in the same run.

sampler_tau_spread is the one row missed. It is measured at every 0.1 V from 0.4 to 1.4 V, peaks near 1.0 V at the slow corners and is out of reach with CMOS transmission gates at 1.71 V. The model's SNDR carries its effect (the third harmonic sets the SFDR at ss_cold). The stretch offset sigma of 1.5 mV is met, and a 200-sample run of the same comparator outside CI gave 1.25 mV with 95 % bounds of 1.14 to 1.39 mV.

The usable input range is the full scale after the end-point gain error, 1/(1 + g) of ±1.0 V differential. The -0.5 dBFS sine's peak is 0.944 V, and the model's sine kept 12 codes or more from either end at every corner (model_code_margin rows).

<!-- results: written by doc/datasheet.py, do not edit by hand -->

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| offset_sigma | at most 2 | mV | 1.283 |  |  |  | extracted comparator |
| offset_sigma_stretch | stretch, at most 1.5 | mV | 1.283 |  |  |  | extracted comparator |
| decision_time | at most 10 | ns | 1.023 | 1.368 | 1.405 | 0.881 | extracted comparator |
| input_noise | at most 0.4 | mV | 0.1925 | 0.1544 | 0.2025 | 0.2757 | extracted comparator, estimate |
| dc_error_typical | at most 1 | LSB | 0.2772 |  |  |  | transistors, extracted comparator and arrays |
| dc_error | at most 2 | LSB | 0.2772 | 0.1281 | 0.1855 | 0.1566 | transistors, extracted comparator and arrays |
| gain_error | reported | % | 2.618 | 2.094 | 2.225 | 3.325 | transistors, extracted comparator and arrays |
| power | at most 300 | uW | 76.21 |  |  |  | transistors, extracted comparator and arrays |
| sndr | at least 56 | dB | 59.82 to 59.96 | 58.78 to 58.92 | 60.25 to 60.48 | 60.39 to 60.47 | model, from block runs with the extracted comparator and arrays |
| sndr_stretch | stretch, at least 58 | dB | 59.82 to 59.96 | 58.78 to 58.92 | 60.25 to 60.48 | 60.39 to 60.47 | model, from block runs with the extracted comparator and arrays |
| model_agreement | at most 1 | LSB | 0 | 0 | 0 | 0 | model against transistors |
| logic_bench | at most 0 |  | 0 |  |  |  | RTL and model in Icarus, no process corner |
| logic_reset | at most 0 |  | 0 |  |  |  | RTL in Icarus, no process corner |
| logic_setup_slow | at least 0 | ns | 0.3087 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_hold_slow | at least 0 | ns | 0.5857 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_setup_fast | at least 0 | ns | 1.573 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_hold_fast | at least 0 | ns | 0.1872 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_routing | at most 0 |  | 0 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| comparator_area | reported | um2 | 3531 |  |  |  | drawn layout, bounding box |
| preamp_gain | at least 7 |  | 9.861 | 10.53 | 8.997 | 7.987 | extracted comparator |
| msb_settling | at most 0.25 | LSB | 0 | 0.00599 | 0.0009728 | 0 | schematic drivers, extracted array |
| hold_drift | at most 0.1 | LSB | 0.001229 | 0.002048 | 0.002355 | 0.003072 | schematic sampler, extracted array |
| sampler_tau_spread | at most 0.6 | ns | 1.32 | 2.541 | 2.097 | 0.8689 | schematic sampler, extracted array |
| residue_linearity | at most 0.3 | LSB | 0.2372 | 0.08799 | 0.1896 | 0.07531 | transistors, extracted comparator and arrays |
| gain_error_limit | at most 4.8 | % | 2.618 | 2.094 | 2.225 | 3.325 | transistors, extracted comparator and arrays |
| sampler_tracking | reported | LSB | 0.8495 | 2.055 | 1.578 | 0.3668 | schematic sampler, extracted array |
| top_plate_cm_low | reported | V | 0.8925 | 0.8938 | 0.8943 | 0.8915 | transistors, extracted comparator and arrays |
| top_plate_cm_high | reported | V | 0.894 | 0.8949 | 0.8951 | 0.893 | transistors, extracted comparator and arrays |
| carry_missing_codes | at most 0 |  | 0 | 0 | 0 | 0 | transistors, extracted comparator and arrays |
| carry_error | at most 2 | LSB | 0.3125 | 0.1875 | 0.3125 | 0.3125 | transistors, extracted comparator and arrays |
| carries_run_time | reported | s | 373.1 | 399.1 | 347.7 | 373.4 | transistors, extracted comparator and arrays |
| convert_run_time | reported | s | 659.5 | 729.5 | 677.1 | 690.6 | transistors, extracted comparator and arrays |
| sndr_fault_check | at least 56 | dB | 59.85 |  |  |  | model, from block runs with the extracted comparator and arrays |
| model_code_margin_low | reported | LSB | 15 | 18 | 17 | 12 | model, from block runs with the extracted comparator and arrays |
| model_code_margin_high | reported | LSB | 15 | 18 | 17 | 12 | model, from block runs with the extracted comparator and arrays |
| model_sfdr | reported | dB | 67.91 | 62.96 | 70.56 | 71.69 | model, from block runs with the extracted comparator and arrays |
| model_run_time | reported | s | 60 | 62.3 | 55.7 | 66.8 | model, from block runs with the extracted comparator and arrays |

| Corner | Gain error | Full scale, differential |
|---|---|---|
| tt | +2.62 % | ±0.974 V |
| ss_cold | +2.09 % | ±0.979 V |
| ss_hot | +2.23 % | ±0.978 V |
| ff_hot | +3.32 % | ±0.968 V |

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
| Comparator | 3487 µm² (47.0 x 74.1 µm) | drawn layout, bounding box |
| SAR logic | 4504 µm² core, 2397 µm² in 249 cells | OpenROAD flow, routed |
| Capacitor arrays | 27,672 µm², two sides of 81.1 x 170.5 µm (13,836 µm²) each | drawn layout, bounding box |
| Samplers | 1254 µm², two of 24.1 x 26.0 µm (627 µm²) each | drawn layout, bounding box |
| Drivers | 20,808 µm², two sides of 76.1 x 136.8 µm (10,404 µm²) each | drawn layout, bounding box |

| Power at 1 MS/s | Value | Source |
|---|---|---|
| Analog blocks, supply and reference inputs | 76.2 µW | transistors at tt, `convert` bench |
| SAR logic | 65.7 µW (46.6 µW at the slow corner) | OpenROAD flow's estimate at 16 MHz, fast corner, default activity |
| Total | 141.9 µW, against the 300 µW limit | sum of the two |

The logic's figure is the flow's estimate at its fast Liberty corner (ff, -40 C, 1.95 V), the larger of its two corners, with OpenSTA's default activity. The transistor figure is the average over 31 conversions from the supply and the three reference sources.
