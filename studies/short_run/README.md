# Short run preset

The loop bench's two-run form starts its short transistor run in lock, so the filter is preset to
the lock voltage. That voltage used to come from the ring-only decks, whose ring carries stand-in
tap loads and its own bias, and the whole PLL's ring ran 0.07 to 0.31 % off it at the same
voltage. Ten reference cycles cannot pull that in, so the short run's output in lock sat up to
0.25 % off N times 50 MHz, against the 0.1 % it must hold.

The bench now takes the preset from the PLL netlist itself. The ring-only estimate (corrected for
the ring's drift at the short run's time) gives a centre, and the whole PLL, every block on
transistors, runs open loop at 3 mV either side of it, with the pump's output gate open (cp_en
low), the reference idle and the filter charged to the level. Each run places its reference as
the short run would and reads ph0's mean frequency over exactly the span the short run holds in
lock, so the ring's early drift cancels. A straight line through the two points gives the preset
and the PLL's own Kvco. A target more than one spacing beyond the two levels stops the bench,
because it means the ring-only estimate is off by far more than the loads explain.

`results.md` holds the short run at the locked corners, at tt with N = 9.5 (band 3) and at ss,
-40 C, 1.71 V (`short_run.toml`, corner ss_cold, with the loop 27 mV under v_hi). `make short-run`
makes all five runs and the table. Every point is within 0.03 % of N times 50 MHz, so what is left
is the loop's own error. The ring-only estimate would have put the PLL's ring 0.309 % low at
N = 9.5 and 0.149 % low at ss, -40 C.

The two open-loop spans cost 3.6 to 5.1 CPU-minutes a run, about 80 % of the short run itself,
and the bench took 14.4, 17.4 and 19.1 CPU-minutes at ss, tt and ff (its own count, two runs at
a time on a shared machine).
