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
| vinp, vinn | input | 0.4 to 1.4 V | full scale ±1.0 V differential about 0.9 V; each input samples about 10.4 pF (the array side, the sampler and the comparator's input) |
| vrefp, vcm, vrefn | input | 1.4, 0.9, 0.4 V | DAC references |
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

The table below is the last CI run, `.ci/run` on a clean clone of commit e414dcf, which ran `signoff run signoff/jurvane.toml` at the four corners (`make check`). `doc/datasheet.py` wrote it and the curves from that run's folder. A row with samples gives the range over its five fixed-seed mismatch samples. The offset sigma is taken over 30 samples at tt. The logic's rows have no process corner, so they stand in the tt column. The source says what was simulated. "Extracted comparator" is the comparator's drawn layout with its capacitance extracted. "Transistors" is the whole converter or front end with the sampler, the drivers and the arrays as schematics with estimated wire loads and the extracted comparator. "Model" is the real-number model, whose parameters come from block simulations of those same netlists at the same corner and sample.

sampler_tau_spread is the one row missed. It is out of reach with CMOS transmission gates at 1.71 V, and the model's SNDR carries its effect (the third harmonic sets the SFDR at ss_cold). The stretch offset sigma of 1.5 mV is missed by 0.07 mV.

The usable input range is the full scale after the end-point gain error, 1/(1 + g) of ±1.0 V differential. The -0.5 dBFS sine's peak is 0.944 V, and the model's sine kept 7 codes or more from either end at every corner (model_code_margin rows).

<!-- results: written by doc/datasheet.py, do not edit by hand -->

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| offset_sigma | at most 2 | mV | 1.567 |  |  |  | extracted comparator |
| offset_sigma_stretch | stretch, at most 1.5 | mV | 1.567 |  |  |  | extracted comparator |
| decision_time | at most 10 | ns | 0.8383 | 1.137 | 1.185 | 0.6867 | extracted comparator |
| input_noise | at most 0.4 | mV | 0.1701 | 0.1345 | 0.1777 | 0.2489 | extracted comparator, estimate |
| dc_error_typical | at most 1 | LSB | 0.4004 |  |  |  | transistors, extracted comparator |
| dc_error | at most 2 | LSB | 0.4004 | 0.2256 | 0.3685 | 0.2731 | transistors, extracted comparator |
| gain_error | reported | % | 3.534 | 2.801 | 2.958 | 4.503 | transistors, extracted comparator |
| power | at most 300 | uW | 75.2 |  |  |  | transistors, extracted comparator |
| sndr | at least 56 | dB | 60.36 to 60.44 | 59.61 to 59.84 | 60.55 to 60.64 | 60.57 to 60.9 | model, from block runs with the extracted comparator |
| sndr_stretch | stretch, at least 58 | dB | 60.36 to 60.44 | 59.61 to 59.84 | 60.55 to 60.64 | 60.57 to 60.9 | model, from block runs with the extracted comparator |
| model_agreement | at most 1 | LSB | 1 | 1 | 0 | 1 | model against transistors |
| logic_bench | at most 0 |  | 0 |  |  |  | RTL and model in Icarus, no process corner |
| logic_reset | at most 0 |  | 0 |  |  |  | RTL in Icarus, no process corner |
| logic_setup_slow | at least 0 | ns | 0.3087 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_hold_slow | at least 0 | ns | 0.5857 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_setup_fast | at least 0 | ns | 1.573 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_hold_fast | at least 0 | ns | 0.1872 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| logic_routing | at most 0 |  | 0 |  |  |  | OpenROAD flow, routed, its own slow and fast Liberty corners |
| comparator_area | reported | um2 | 3225 |  |  |  | drawn layout, bounding box |
| preamp_gain | at least 7 |  | 10.03 | 11.09 | 9.388 | 8.045 | extracted comparator |
| msb_settling | at most 0.25 | LSB | 0 | 0.001075 | 5.12e-05 | 0 | schematic |
| hold_drift | at most 0.1 | LSB | 0.00256 | 0.001024 | 0.003379 | 0.003174 | schematic |
| sampler_tau_spread | at most 0.6 | ns | 0.9778 | 1.229 | 1.359 | 0.8153 | schematic |
| residue_linearity | at most 0.3 | LSB | 0.2435 | 0.06193 | 0.1829 | 0.1441 | transistors, extracted comparator |
| gain_error_limit | at most 5 | % | 3.534 | 2.801 | 2.958 | 4.503 | transistors, extracted comparator |
| sampler_tracking | reported | LSB | 0.8439 | 1.958 | 1.508 | 0.3745 | schematic |
| top_plate_cm_low | reported | V | 0.8914 | 0.893 | 0.8936 | 0.8902 | transistors, extracted comparator |
| top_plate_cm_high | reported | V | 0.8931 | 0.8941 | 0.8944 | 0.8918 | transistors, extracted comparator |
| carry_missing_codes | at most 0 |  | 0 | 0 | 0 | 0 | transistors, extracted comparator |
| carry_error | at most 2 | LSB | 0.1875 | 0.1875 | 0.5625 | 0.1875 | transistors, extracted comparator |
| carries_run_time | reported | s | 443.9 | 422.5 | 387.6 | 410.4 | transistors, extracted comparator |
| convert_run_time | reported | s | 641.1 | 688.1 | 652.2 | 645 | transistors, extracted comparator |
| sndr_fault_check | at least 56 | dB | 60.28 |  |  |  | model, from block runs with the extracted comparator |
| model_code_margin_low | reported | LSB | 11 | 15 | 14 | 7 | model, from block runs with the extracted comparator |
| model_code_margin_high | reported | LSB | 11 | 15 | 14 | 7 | model, from block runs with the extracted comparator |
| model_sfdr | reported | dB | 68.66 | 64.74 | 72.7 | 73.08 | model, from block runs with the extracted comparator |
| model_run_time | reported | s | 59 | 65.2 | 70 | 58.7 | model, from block runs with the extracted comparator |

| Corner | Gain error | Full scale, differential |
|---|---|---|
| tt | +3.53 % | ±0.966 V |
| ss_cold | +2.80 % | ±0.973 V |
| ss_hot | +2.96 % | ±0.971 V |
| ff_hot | +4.50 % | ±0.957 V |

<!-- end of results -->

## Curves

![DC error of the eight levels](inl.png)

![Model spectrum at the worst corner](spectrum.png)

![Comparator offset samples](offset.png)

![Comparator layout](comparator_layout.png)

## Area and power

| Block | Area | Source |
|---|---|---|
| Comparator | 3225 µm² | drawn layout, bounding box |
| SAR logic | 4504 µm² core, 2397 µm² in 249 cells | OpenROAD flow, routed |
| Capacitor arrays | about 23,300 µm² (two arrays of about 108 x 108 µm) | estimate from the 3 µm unit and its spacing, not drawn |
| Samplers and drivers | not drawn | |

| Power at 1 MS/s | Value | Source |
|---|---|---|
| Analog blocks, supply and reference inputs | 75.2 µW | transistors at tt, `convert` bench |
| SAR logic | 65.7 µW (46.6 µW at the slow corner) | OpenROAD flow's estimate at 16 MHz, fast corner, default activity |
| Total | 140.9 µW, against the 300 µW limit | sum of the two |

The logic's figure is the flow's estimate at its fast Liberty corner (ff, -40 C, 1.95 V), the larger of its two corners, with OpenSTA's default activity. The transistor figure is the average over 31 conversions from the supply and the three reference sources.
