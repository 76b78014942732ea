# Short run preset

The loop bench's two-run form starts its short transistor run in lock, so the filter is preset to
the lock voltage. That voltage used to come from the ring-only decks, whose ring carries stand-in
tap loads and its own bias, and the whole PLL's ring ran 0.07 to 0.31 % off it at the same
voltage. Ten reference cycles cannot pull that in, so the short run's output in lock sat up to
0.25 % off N times 50 MHz, against the 0.1 % it must hold.

The bench now takes the preset from the PLL netlist itself. The ring-only estimate (corrected for
the ring's drift at the short run's time) gives the level, and the whole PLL, every block on
transistors, runs open loop there, with the pump's output gate open (cp_en low), the reference
idle and the filter charged to the level. The run places its reference as the short run would
and reads ph0's mean frequency over the first two reference cycles of the span that the short
run holds in lock. The preset is the level moved along the ring's own slope by the frequency's
miss. A correction over 8 mV stops the bench, because it means the ring-only estimate is off by
far more than the loads explain (they moved the ring by up to 0.3 %, about 4.5 mV).

`results.md` holds the short run at the locked corners, at tt with N = 9.5 (band 3) and at ss,
-40 C, 1.71 V (`short_run.toml`, corner ss_cold, with the loop 27 mV under v_hi). `make short-run`
makes all five runs and the table. Every point is within 0.03 % of N times 50 MHz, so what is left
is the loop's own error. The ring-only estimate would have put the PLL's ring 0.309 % low at
N = 9.5 and 0.149 % low at ss, -40 C.

The table's runs took their preset from two open-loop spans 3 mV either side of the estimate,
which cost 3.6 to 5.1 CPU-minutes a run. With the extracted 1/1.5 cell in the loop that made the
bench too long, and the preset now comes from one span at the estimate over two reference
cycles, moved along the ring's slope (1.5 to 2.3 CPU-minutes). The table has not been rerun
since.
