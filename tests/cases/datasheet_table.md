| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ON contrast threshold, noise-free, every corner | at least 10, at most 35 | 34.5 | % | ff | 17.781 | 34.5 | met |
| differencer overshoot for a small input step | at most 20 | 0.0136 | % | ff | 0.0031 | 0.0136 | met (stretch) |
| a row with a \| in its words | at most 1 | 0 |  | tt | 0 | 0 | met |
