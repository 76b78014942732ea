# Preset to v_hi at ss, -40 C, 1.71 V (preset_v_hi_ss_cold)

The preset study (`studies/preset/`, runs at 0536034) shows vctrl averaging 0.901 V over the band
search's end count at v_hi at ss, -40 C, 1.71 V, against a tap of 1.077 V and a band 0 lock voltage
of 0.954 V for N = 15.5. The end count would then read about 122 of 128 and raise cal_fail for a
target that band 0 holds. The cocotb bench cannot see this, because its loop stand-in settles a
preset with a 50 ns time constant.

## Trials on a scratch deck

These ran on a copy of `circuits/loopfilter.spice` at 02152a0, the filter alone with cp left to its
switch, at ss, -40 C, 1.71 V (res and cap high), stepped from v_mid to v_hi at 4 us with the
search's timing. They are design trials on that deck, not bench runs, and none is in the circuit.

| change | vctrl after 0.5 us (V) | mean over the count (V) |
|---|---|---|
| none | 0.848 | 0.897 |
| PMOS of the v_hi switch, the series switch and the bypass 4 times wider | 0.882 | 0.972 |
| the same 8 times wider | 0.916 | 1.010 |
| the same 30 times wider | 0.970 | 1.047 |
| divider 4 times lower (16 to 4 kOhm) and the switch PMOS 4 times wider | 0.929 | 1.022 |
| divider 4 times lower and the switch PMOS 8 times wider | 0.992 | 1.058 |

Widening the switches alone stops near 1.05 V, because the divider's own source resistance
(about 3.6 kOhm at the v_hi tap) with 76 pF takes about 0.3 us a time constant. A divider four
times lower with switches eight times wider keeps the mean 104 mV above the lock voltage. It
draws about 0.4 mA while a level is selected, and its wider PMOS add junction capacitance and
leakage on vctrl and zc. It has not been put in the circuit, because it needs the standby droop at
ff, 125 C, the pump bench and the model bench run again before it can be kept. A longer settling
before the end count in the logic (with the same change to `model/rules.py` and the cocotb
stand-in) is the other cure. At 3 us after the step the unchanged filter still reads only 0.940 V,
so the longer settling would have to be used together with the divider change.

## Outcome

Neither trial was kept. The preset bench showed that the divider is short of its taps from more
levels and at more corners than this one (up to 244 mV at ss, -40 C, 1.71 V), and the filter now
presets through three resistor pairs of about 1 kOhm switched at the rails, which leave at most
5.5 mV at every corner and crossing (`doc/attempts/preset_settling.md`, 08fc77d).
