Excerpt of spec/table.md from `signoff sim signoff/hayloft.toml sparam --corner tt --samples 0` with both drawn cells extracted.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, 0.8 to 2.5 GHz, worst point | at least 9 | 13.113 | dB | tt | 13.113 | 13.113 | met on the schematic |
| Noise figure from .noise, 0.8 to 2.5 GHz, worst point | at most 5 | 3.8886 | dB | tt | 3.8886 | 3.8886 | met on the schematic |
| Noise figure from .noise, 0.8 to 2.5 GHz, typical | at most 3.5 | 3.8886 | dB | tt | 3.8886 | 3.8886 | missed on the schematic (stretch) |
| Matching pair's noise left at the output at 0.8 GHz, over the same with W at AC ground, typical | at most 0.25 | 0.37499 |  | tt | 0.37499 | 0.37499 | missed on the schematic |
| Matching pair's noise left at the output at 1.6 GHz, over the same with W at AC ground, typical | at most 0.25 | 0.73426 |  | tt | 0.73426 | 0.73426 | missed on the schematic |
| Matching pair's noise left at the output at 2.5 GHz, over the same with W at AC ground, typical | at most 0.45 | 1.0421 |  | tt | 1.0421 | 1.0421 | missed on the schematic |
