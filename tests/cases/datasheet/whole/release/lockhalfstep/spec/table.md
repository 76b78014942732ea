| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| analog loop at 775 MHz | at most 8.5 | 5.97 | mW | tt | 5.97 | 5.97 | met on the schematic |
| closed-loop bandwidth (model) | at least 1.2, at most 3.5 | 2.6 | MHz | ss | 2.214 | 2.6 | met on the schematic |
| 25 MHz spur (model) | at most -35 | -87.8 | dBc | ss | -103.5 | -87.8 | met on the schematic |
| relock within 1 us (model) | at most 1 | 0.18 | us | ss | 0.14 | 0.18 | met on the schematic (stretch) |
| lowest frequency at the crossings (schematic) | at most 400 | 330.75 | MHz | ss temp=125 vdd=1.71 | 280.25 | 330.75 | met on the schematic |
| static phase error with mismatch (schematic) | at most 100 | 52.01 | ps | tt sample 2 | 30.5 | 52.01 | met on the schematic |
| integrated random jitter, an estimate | at most 15 |  | ps |  |  |  | not measured |
| logic_failures | at most 0 | 0 | tests | tt | 0 | 0 | met |
| logic power at 50 MHz | at most 0.5 |  | mW |  |  |  | not measured |
