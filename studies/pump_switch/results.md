# Pump mismatch and the iso kick

The pump bench measured its down current 11 % under its up current at the top of the control
window at ss, -40 C, 1.71 V, against 3 % in the plan. The filter's isolation T-switch drops
about 0.3 V there, and the pump's output gate another 0.1 V, because both halves of each gate
are near threshold between about 0.85 and 1.05 V at that crossing. The drop alone removes no
charge. What did is the replica's low-pass on `out` (100 kOhm, 1 pF): with `out` 0.3 V away
from vctrl it fed 2.8 uA into each long pulse, which then never reached vctrl. A second,
smaller error of 2 to 4 % (down over up in the lower half of the window, at every corner)
came from the dump amplifier: it cannot hold dump at `out` while one source runs alone, its
tail devices swing into triode, and their gates kicked ib and tbp enough to shift the
sources for the rest of the pulse.

We changed the pump, not the switch. The replica low-pass is now 800 kOhm and 0.12 pF, with
the same time constant, so it draws 0.4 uA at a 0.3 V drop. The dump amplifier's tails take
their bias through 100 kOhm and 0.8 pF. Widening the switch does little there (doubling its
PMOS raised cp by 15 mV), and every variant tried that lowered the drop (PMOS or NMOS body
on the middle node, a low-threshold PMOS) raised the iso kick to a peak of 8 to 31 mV.

The kick deck (`kick.sp`, run by `switch.toml`) presets vctrl to v_mid, releases the preset,
wakes the pump and filter at 100 ns and puts them back in standby at 700 ns. It prints the
settled step of vctrl after each edge and the largest excursion from the level before it.
At ss the floating cp had drifted to 1.53 V by the end of the standby, and its charge reached
vctrl at wake. The standby follower now holds cp as well as the middle node.

## Results

All figures are from the schematic.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| cp before wake (V) | 0.900 | 0.841 | 1.528 | 0.802 | 0.945 | 0.881 |
| kick_wake_mv | 0.92 | 0.11 | 11.0 | 0.18 | 1.02 | 0.17 |
| kick_wake_peak_mv | 4.13 | 2.99 | 39.5 | 4.69 | 5.56 | 4.36 |
| kick_entry_mv | 0.00 | 0.03 | -1.10 | 0.04 | 0.01 | 0.01 |
| kick_entry_peak_mv | 2.20 | 2.15 | 2.27 | 2.37 | 2.26 | 2.25 |

| Figure | ss_cold before | ss_cold after | ff_hot before | ff_hot after | ss_passives_low before | ss_passives_low after | ff_passives_high before | ff_passives_high after |
|---|---|---|---|---|---|---|---|---|
| cp before wake (V) | 0.855 | 0.796 | 1.347 | 0.802 | 1.528 | 0.800 | 0.945 | 0.884 |
| kick_wake_mv | 0.95 | 0.12 | 7.75 | 0.34 | 10.2 | 0.22 | 1.01 | 0.14 |
| kick_wake_peak_mv | 3.86 | 2.78 | 28.8 | 3.25 | 40.1 | 5.78 | 4.45 | 3.50 |
| kick_entry_mv | -0.08 | -0.01 | 0.14 | 0.21 | -0.02 | 0.06 | -0.07 | 0.01 |
| kick_entry_peak_mv | 1.02 | 1.02 | 4.43 | 4.33 | 3.04 | 2.99 | 1.81 | 1.79 |

"Before" is `signoff sim studies/pump_switch/switch.toml kick --corner tt,ss,ff --out
build/kick_base` (and the four crossings) with the circuits of 98e1fd0, and "after" is the same
command at 5d497f4 (`make iso-kick` runs tt, ss and ff). The peak is the step on C2 before the
charge spreads into C1 through R, which takes about 20 ns. What remains after the change is the
switches' own channel charge. Half-size dummies on vctrl were tried and traded a lower wake
peak for a higher entry peak (3.4 to 3.6 mV), so they were left out.

Largest up/down mismatch over the five window points of the pump bench (typical sample):

| Corner | Before (%) | After (%) |
|---|---|---|
| tt | 3.0 | 1.0 |
| ss | 2.8 | 1.1 |
| ff | 2.7 | 0.9 |
| ss_cold | 11.0 | 1.6 |
| ff_hot | 2.5 | 1.2 |
| ss_passives_low | 2.5 | 1.1 |
| ff_passives_high | 3.4 | 1.0 |

Before: `signoff sim signoff/lockhalfstep.toml pump --corner tt,ss,ff --samples 0` at 98e1fd0
and the crossings study at 576532b (same circuits). After: the same pump command with its
samples at 5d497f4, and the crossings study at 5d497f4 (`studies/crossings/table.md`). The
static_phase_error rows still hold: 38.1 ps at worst on the typical sample (ss), and 61.3 ps
over the 20 mismatch samples of each corner (ss sample 9), against 100 ps.
