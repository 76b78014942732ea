# Start order

The logic turns the bias on, waits 320 reference cycles (6.4 us, `BIAS_CYCLES` in
`rtl/startup_seq.sv`), loads the ratio and only then starts the ring and the band search. While
the ring is stopped its filtered bias follows the bias through a bypass. This study checks that
after that wait the ring runs as one whose bias had long settled, so the first search count
sees the ring's settled frequency.

```
signoff sim studies/start_order/start.toml start --corner tt,ss,ff,ss_cold -j 4 --out build/start_order
```

`start.sp` runs the ring with its bias and the first two stages of the eight phase buffers, in
band 0 at v_mid (0.47 vdd, the search level), twice. The cold run starts with everything off at
the operating point, raises bias_en at 10 ns and the ring's en 6.4 us later. The warm run has the
bias on at the operating point and raises en at 10 ns. `start_post.py` measures the ring's frequency in five windows
after en, as the model bench's drift deck does, against the warm run's last window.

Runs at e473cb4 (circuits as in the CI runs at 0a9fead and b774fc5) with the study's files as
committed at 7f9672c (later edits changed only comments), schematic, about 6 CPU-minutes a corner. Frequencies are in MHz and
windows in ns after en.

| corner | run | 12-28 | 28-58 | 198-228 | 468-498 | 768-798 |
|---|---|---|---|---|---|---|
| tt | cold | 787.461 | 787.565 | 787.421 | 787.525 | 787.536 |
| tt | warm | 787.330 | 787.462 | 787.543 | 787.473 | 787.542 |
| ss (125 C, 1.71 V) | cold | 658.267 | 658.790 | 659.130 | 659.205 | 659.177 |
| ss (125 C, 1.71 V) | warm | 658.467 | 658.800 | 659.129 | 659.122 | 659.205 |
| ff (-40 C, 1.89 V) | cold | 966.923 | 965.975 | 965.163 | 965.684 | 965.196 |
| ff (-40 C, 1.89 V) | warm | 967.164 | 965.836 | 965.348 | 965.486 | 965.970 |
| ss, -40 C, 1.71 V | cold | 617.654 | 618.084 | 619.048 | 619.151 | 619.067 |
| ss, -40 C, 1.71 V | warm | 617.654 | 618.084 | 618.946 | 619.121 | 619.070 |

The cold and warm runs differ by at most 0.08 % in any window (ff, 768 to 798 ns), which is the
size of the window-to-window scatter of either run at ff (30 ns windows, 40 ps steps). At tt, ss
and ss at -40 C they differ by at most 0.03 %. Both runs show the ring's own start after en (up
to 0.23 % slow in the first window at ss, -40 C), which the model bench's drift deck measures.
0.08 % of a search count of 141 is 0.11 counts, against the search threshold's margin of about
10 %. The bias and the ring's filtered bias have therefore settled by the end of the logic's
wait at every corner run, and the cocotb case start_order holds the logic to that order. The model's
cold start (`cold_start_us`) counts the wait and the load (`rules.start_wait_s`).
