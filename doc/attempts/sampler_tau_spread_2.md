# Track time-constant spread, attempt 2: nfet widened to 120 um

On attempt 1, the nfet widened from 85 to 120 um (24 fingers of 5 um) and its gate buffer from 6/3 to 8/4 um, so that gate_n keeps its edge. Schematic sampler without estimated wire loads, extracted arrays and comparator, eleven levels, `signoff sim signoff/jurvane.toml sampler --corner C -j 1`:

| Corner | One-sided spread | Peak | Even part | Predicted HD3 | Hold drift |
|---|---|---|---|---|---|
| tt | 1.30 ns | 1.2 V | 0.49 ns | -67.2 dBc | 0.005 LSB |
| ss_cold | 2.22 ns | 1.1 V | 0.50 ns | -73.5 dBc | 0.004 LSB |
| ss_hot | 1.97 ns | 1.1 V | 0.52 ns | -73.8 dBc | 0.006 LSB |
| ff_hot | 0.88 ns | 1.4 V | 0.35 ns | -70.2 dBc | 0.009 LSB |

The peak near 1.1 V is carried by the pfet, so the wider nfet moved the worst spread by less than 0.05 ns. Drawn, this attempt read 0.377 LSB in `residue` at tt against the 0.3 LSB row, and 3.19 % (tt) and 4.01 % (ff_hot) of gain error in `convert`, so it was not kept.
