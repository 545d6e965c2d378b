# Track time-constant spread, attempt 1: nfet in a deep n-well on vrefn

The sampler's nfet_01v8_lvt (85 um, 17 fingers of 5 um) moved into a deep n-well on vdd, with its isolated p-well on the new port `pwell`, tied to vrefn (0.4 V) at every instance. The pfet (56 um pfet_01v8_lvt, L 0.35 um) keeps its n-well on vdd.

Measured with `signoff sim signoff/jurvane.toml sampler --corner C -j 1` at all eleven levels from 0.4 to 1.4 V, schematic sampler on commit 0775703, extracted arrays and comparator:

| Corner | One-sided spread | Peak | Even part | Predicted HD3 | Hold drift |
|---|---|---|---|---|---|
| tt | 1.30 ns | 1.2 V | 0.43 ns | -69.1 dBc | 0.003 LSB |
| ss_cold | 2.19 ns | 1.1 V | 0.60 ns | -68.0 dBc | 0.001 LSB |
| ss_hot | 2.00 ns | 1.1 V | 0.41 ns | -92.6 dBc | 0.004 LSB |
| ff_hot | 0.86 ns | 1.4 V | 0.32 ns | -70.4 dBc | 0.007 LSB |

Residue deviation 0.12 to 0.25 LSB, gain error 2.15 to 3.40 % and DC error 0.11 to 0.35 LSB held their rows. The worst spread fell from 2.54 to 2.19 ns against 0.6 ns. The design was kept and drawn; drawn and extracted with its feedthrough replica, it read 2.13 ns at ss_cold in the CI run of commit 7cd6b30.
