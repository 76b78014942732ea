# Preset settling at the top of the window

The preset bench has replaced this study, which is kept as a record of the divider it measured.
That bench (`benches/preset.sp`, rows preset_settling and preset_settling_crossings) steps vctrl
onto every tap from each of the other levels the logic can leave it at, with the count windows
taken from `model/rules.py`, at the locked corners and at -40 and 125 C with 1.71 V. It found the
divider short at every corner, and the filter now presets through three resistor pairs of about
1 kOhm switched at the rails (`doc/attempts/preset_settling.md`). Since the divider's tap node is
gone, `preset.sp` now reads the tap as 0.64 of vdd. The results below were read against the tap
node.

The band search presets vctrl and counts divider cycles 25 reference cycles (0.5 us) later, for
128 cycles (2.56 us). The end count at v_hi raises cal_fail when band 0 counts fewer than 128, so
vctrl must be near v_hi for the whole count. The cocotb bench's loop stand-in then took presets as
settling with a 50 ns time constant. `preset.sp` runs the pump (tri-stated) and the filter from
v_mid to v_hi with that timing, and reads vctrl at the end of the settling and its mean over the
count.

    make preset-study

## Results

Runs at 0536034 (schematic pump and filter); ss_cold is ss at -40 C and 1.71 V.

| corner | v_hi tap (V) | vctrl after 0.5 us (V) | mean over the count (V) | short of the tap (mV) |
|---|---|---|---|---|
| tt | 1.146 | 1.027 | 1.113 | 32 |
| ss | 1.088 | 0.965 | 1.050 | 38 |
| ff | 1.203 | 1.103 | 1.182 | 21 |
| ss_cold | 1.077 | 0.854 | 0.901 | 175 |

At ss, -40 C, 1.71 V band 0 reaches 775 MHz at 0.954 V (model bench at b0594cf,
`studies/model_temperature/table.md`, Kvco 624 MHz/V), so over the count the ring runs about
35 MHz short and counts about 122. The search ends on band 0 for N = 15.5 there, so it would raise
cal_fail for a target that band 0 holds. At the locked corners the mean stays 110 mV or more above
the lock voltage. The preset is slow at the top because the divider's 16 kOhm and three
transmission gates whose halves are both near threshold at 1.08 V feed 76 pF. The attempts so
far are in `doc/attempts/preset_v_hi_ss_cold.md`.
