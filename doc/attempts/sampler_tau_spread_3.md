# Track time-constant spread, attempt 3: nfet widened to 170 um

On attempt 1, the nfet widened to 170 um (34 fingers of 5 um) with a 12/6 um gate buffer. Schematic sampler without estimated wire loads, extracted arrays and comparator, eleven levels, `signoff sim signoff/jurvane.toml sampler --corner C -j 1`:

| Corner | One-sided spread | Peak | Even part | Predicted HD3 | Hold drift |
|---|---|---|---|---|---|
| tt | 1.29 ns | 1.2 V | 0.52 ns | -65.9 dBc | 0.010 LSB |
| ss_cold | 2.23 ns | 1.1 V | 0.65 ns | -88.7 dBc | 0.004 LSB |
| ss_hot | 1.95 ns | 1.2 V | 0.60 ns | -68.7 dBc | 0.009 LSB |
| ff_hot | 0.88 ns | 1.4 V | 0.38 ns | -70.4 dBc | 0.015 LSB |

The worst spread did not move, and the even part grew, because the time constant at 0.9 V fell below its value at the range's ends. What is left of the one-sided spread belongs to the pfet, which can be neither wider (a 224 um pfet took the sampler's share of the gain error at ff_hot from 2.0 to 5.9 %) nor on a well at vrefp (it leaked 0.51 LSB over the hold at ff_hot and conducted from the inputs at power-up with the references absent). The row stays unmet and printed, with its best figure.
