Excerpt of spec/table.md from `signoff sim signoff/hayloft.toml sparam --corner tt --samples 0` on a copy of the sparam deck that writes a vector which does not exist, so ngspice stops and no row is measured.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, 0.8 to 2.5 GHz, worst point | at least 9 |  | dB |  |  |  | not measured |
| Noise figure from .noise, 0.8 to 2.5 GHz, worst point | at most 5 |  | dB |  |  |  | not measured |
| S11, 0.8 to 2.5 GHz, worst point | at most -7 |  | dB |  |  |  | not measured |
| Least mu factor, 0.1 to 10 GHz (above 1 is unconditionally stable) | at least 1 |  |  |  |  |  | not measured |
