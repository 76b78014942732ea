| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest difference between the clock-to-output delays of the rising-edge and falling-edge paths at 775 MHz, driven as from the phase buffers' taps and loaded by the first 2/3 cell, with device mismatch and fixed seeds; it alternates the period at half-step ratios and sets the 25 MHz spur | at most 30 | 23.64 | ps | ss sample 13 | 0.3598 | 23.64 | met |
