# First measurements

Both figures are from the schematic of one npn13G2 unit (le 0.96 um, we 0.12 um) with the kit's VBIC model.

## beta(T) and dEG

We feed one unit 0.33 uA of emitter current, the Q2 unit current at 27 C, with VCE near 0.5 V, sweep the temperature from -40 to 125 C in 1 C steps and fit beta = beta_inf.exp(-dEG/kT) by least squares on ln(beta) against 1/kT (`hokan.betafit`).

| Corner | beta at -40 C | beta at 27 C | beta at 125 C | beta_inf | dEG (meV) |
|---|---|---|---|---|---|
| tt | 1260 | 677.5 | 429.4 | 91.6 | -52.1 |
| ss_cold (hbt wcs) | 688.2 | 377.5 | 241.0 | 53.4 | -50.9 |
| ff_hot (hbt bcs) | 2515.1 | 1290.7 | 802.3 | 155.8 | -55.1 |

Run: `signoff sim signoff/hokan.toml beta --corner tt` (and `--corner ss_cold`, `--corner ff_hot`), schematic, recorded with commit 5ee82e8. The bench has not changed since.

dEG is negative: beta falls as the device heats, so a base current grows faster toward the hot end than the collector current that carries it. The core uses this in Q6. The bases of Q1 and Q2 sit on VB, while Q6's base sits on the foot node X of the emitter string and takes its base current out of R3's current (`cells/core.spice`, `cells/core_array.spice`). Note that the hbt corners move beta by about a factor of two, from 677.5 at tt to 377.5 at ss_cold and 1290.7 at ff_hot (27 C).

## sigma(dVBE) of two unit instances

Two diode-connected units, each fed 0.33 uA, over 30 fixed-seed mismatch samples at typical: dVBE ranges from -6.19 to +6.36 mV with a sigma of 3.5 mV, against VT.0.1.sqrt(2) = 3.7 mV expected from the kit's 10 % sigma on the saturation current. Each instance therefore draws its own value.

Run: `signoff sim signoff/hokan.toml dvbe --corner tt --samples 30`, schematic, recorded with commit 5ee82e8.
