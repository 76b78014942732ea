# Presets before the band search's counts (preset_settling)

The rows preset_settling and preset_settling_crossings allow 30 mV between a preset tap and the
mean of vctrl over the first search count after a step onto it. The preset bench
(`benches/preset.sp`, written by `lockhalfstep/preset.py`) steps vctrl onto each tap from each of
the four other levels the logic can leave it at, with the filter, pump (held off as in the search)
and bias as transistors. Those levels are the other taps, 0.38 and 0.56 of vdd as lock voltages at
the ends of the lock range (0.08 vdd inside the window), and the window edges, which are v_lo and
v_hi themselves. Each count starts at the shortest lead that `model/rules.py` gives its level,
which the logic bench checks against the RTL on every count:

| tap | first count after the step |
|---|---|
| v_lo, v_hi (end counts) | 0.50 to 3.06 us (25 cycles of settling) |
| v_mid (first count of a search) | 0.54 to 3.10 us (2 cycles of load, then the settling) |

## Before: the 16 kOhm divider

At f46795f the filter had one 16 kOhm divider, three level transmission gates onto a shared node,
a series gate onto vctrl and a bypass gate across R. The worst step of every run is the step onto
v_hi from v_lo, in mV:

| tt | tt -40 C | tt 125 C | ss (125 C) | ss -40 C | ff (-40 C) | ff -40 C, 1.71 V | ff 125 C, 1.71 V |
|---|---|---|---|---|---|---|---|
| 62.2 | 165.8 | 50.7 | 81.3 | 243.8 | 39.0 | 84.5 | 29.6 |

The crossings run at 1.71 V. At ss, -40 C the 1/e settling of v_mid to v_hi is longer than the
run, because the gates pass the top of the window with both halves near threshold, and the
divider's own 3.6 to 4 kOhm at the taps would take 0.3 us a time constant even behind ideal
switches (`doc/attempts/preset_v_hi_ss_cold.md`). The logic cannot cure this by waiting, since
the unchanged filter is still 137 mV short 3 us after the step there.

## Attempt 1: resistor pairs switched at the rails

Each level gets its own pair of res_high_po resistors from zc (C1) to a PMOS switch at vdd and
an NMOS switch at vss. A pair is a source of about 1 kOhm at its share of vdd, and its switches
see the whole supply on their gates wherever vctrl is, so C1 and C2 settle with about 100 ns at
every corner. With the levels driven onto C1, the bypass, level gates, series gate and the level
node's hold pair are no longer needed and were removed. The PMOS are at l = 0.35, because at
l = 0.15 the kit's PMOS leaks about 26 nA/um at ff, 125 C, against 1.3 pA/um at 0.35. Each switch
was sized at about 4 % of its resistor.

The settling was done well inside the count, but the levels moved with temperature: on the
filter alone (DC, scratch deck) v_lo, v_mid and v_hi were +7.6, +0.4 and -7.4 mV off their share
at tt, and the preset bench read 7.6, 11.8 and 9.5 mV at tt and at -40 and 125 C, 1.71 V. The
NMOS on-resistance rises about 80 % from -40 to 125 C and the PMOS's 34 %, so the pull-down's
share of each pair moved with temperature.

## Attempt 2: wider NMOS, trimmed resistors (e0dd3f4)

The NMOS were made 2.5 times wider (55, 43 and 28 um at l = 0.25, about 1.5 % of their
resistor) and the resistor lengths trimmed so that each level is its share at tt. The preset
bench met both rows with every step settled before its count. The worst step of each run, in mV:

| tt | tt -40 C | tt 125 C | ss (125 C) | ss -40 C | ff (-40 C) | ff -40 C, 1.71 V | ff 125 C, 1.71 V |
|---|---|---|---|---|---|---|---|
| 0.2 | 3.2 | 2.5 | 3.3 | 2.2 | 2.3 | 5.0 | 1.2 |

The wide switches leak onto C1 in standby, though. With the filter alone at iso = 1 and vctrl
held at the lock voltage (`.op`, scratch deck), 0.59 nA left vctrl at ss and 2.3 to 2.6 nA at
ff, 125 C, 1.71 V, against 0.09 nA on the divider. Most of it is the NMOS drains (junction and
channel), and the PMOS drains leak about 2 nA the other way. The model bench's standby droop at
ss went from +0.10 to -0.94 mV over 100 us and its relock from 0.18 to 0.20 us.

## Attempt 3: NMOS at 2.5 % of their resistor (kept, 08fc77d)

The NMOS were set to 35, 27 and 18 um, so that their leakage about balances the PMOS drains', and
the resistors trimmed again at tt. The same `.op` gives 0.34 nA into vctrl at ss and 0.71 to
0.93 nA out of it at ff, 125 C, 1.71 V. The preset bench at 08fc77d, schematic, in mV:

| step | tt | tt -40 C | tt 125 C | ss (125 C) | ss -40 C | ff (-40 C) | ff -40 C, 1.71 V | ff 125 C, 1.71 V |
|---|---|---|---|---|---|---|---|---|
| v_lo from lock_low | 0.1 | 1.8 | 0.4 | 0.5 | 1.5 | 0.8 | 2.0 | 0.7 |
| v_lo from v_mid | 0.1 | 1.8 | 0.5 | 0.6 | 1.4 | 0.8 | 1.9 | 0.7 |
| v_lo from lock_high | 0.2 | 1.7 | 0.5 | 0.7 | 1.3 | 0.8 | 1.9 | 0.7 |
| v_lo from v_hi | 0.2 | 1.7 | 0.5 | 0.8 | 1.3 | 0.8 | 1.9 | 0.7 |
| v_mid from v_lo | 0.1 | 3.0 | 2.2 | 2.5 | 2.4 | 1.0 | 4.0 | 1.8 |
| v_mid from lock_low | 0.1 | 3.0 | 2.3 | 2.5 | 2.3 | 1.0 | 4.0 | 1.8 |
| v_mid from lock_high | 0.1 | 3.0 | 2.3 | 2.7 | 2.3 | 1.0 | 4.0 | 1.9 |
| v_mid from v_hi | 0.1 | 3.0 | 2.3 | 2.7 | 2.2 | 1.0 | 4.0 | 1.9 |
| v_hi from v_lo | 0.3 | 3.9 | 3.5 | 3.8 | 3.1 | 3.0 | 5.5 | 2.6 |
| v_hi from lock_low | 0.3 | 3.9 | 3.6 | 3.9 | 3.1 | 3.0 | 5.5 | 2.6 |
| v_hi from v_mid | 0.3 | 3.9 | 3.6 | 4.0 | 3.0 | 3.0 | 5.5 | 2.6 |
| v_hi from lock_high | 0.2 | 3.8 | 3.6 | 4.1 | 3.0 | 3.0 | 5.5 | 2.6 |
| worst step | 0.3 | 3.9 | 3.6 | 4.1 | 3.1 | 3.0 | 5.5 | 2.6 |
| 1/e settling (ns) | 104 | 105 | 114 | 145 | 132 | 80 | 82 | 87 |

Every step is settled before its count begins, so what remains is each level's static error
against its share of vdd, at most 5.5 mV (v_hi at ff, -40 C, 1.71 V). The pairs draw 0.3 to
0.55 mA while a preset is driven and nothing with preset 00. The cocotb stand-in now settles
presets with 145 ns, the slowest of these.

From 0.05 and 0.95 of vdd, beyond the window, where a loop that lost lock could leave vctrl, a
scratch copy of the bench at 08fc77d left at most 4.6 mV on any tap (ss, ss at -40 C, tt and
ff).

## Other benches

The model and pump benches ran on the divider (f46795f) and on attempt 3 (08fc77d), schematic,
with no mismatch samples. Everything else they print is unchanged.

| figure | corner | divider | attempt 3 |
|---|---|---|---|
| standby droop over 100 us (mV) | tt | -0.0025 | -0.0072 |
| | ss | +0.102 | +0.244 |
| | ff | +0.0049 | +0.0050 |
| iso kicks, entry and wake (mV) | tt | 0.0695 | 0.0678 |
| | ss | 0.0590 | 0.0668 |
| relock after 100 us of standby (us) | ss | 0.18 | 0.18 |
| static phase error (ps) | tt | 30.59 | 30.58 |
| | ss | 37.94 | 37.73 |
| | ff | 26.6 | 26.6 |
