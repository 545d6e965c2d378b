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

RESULTS_RUN

<!-- results: written by doc/datasheet.py, do not edit by hand -->
<!-- end of results -->

## Curves

![DC error of the eight levels](inl.png)

![Model spectrum at the worst corner](spectrum.png)

![Comparator offset samples](offset.png)

![Comparator layout](comparator_layout.png)

## Area and power

AREA_POWER
