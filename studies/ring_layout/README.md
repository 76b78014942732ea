# The drawn ring against its schematic

`layout/ring.py` draws the ring (`circuits/ring.spice`) as a 2 x 2 block of stages with a 10 um
strip across the middle for the phase buffers. Every bench of both configurations simulates its
extracted netlist (Magic, capacitance only). `ratios.py` runs the ring configuration's own deck
(`benches/ring_drawn.sp`: band 0 at 0.64 of vdd, band 7 at 0.30 of vdd, the schematic V-to-I and
eight schematic phase buffers with their loads) on three netlists of the ring:

- extracted: the drawn ring, as `signoff sim signoff/ring.toml ring` simulates it;
- estimated: the schematic with the wire loads of the floorplan that came before the drawing
  (`circuits/ring_floorplan.py`, about 12.5 fF on every node and 1.5 to 3.9 fF on every bank
  plate), as every bench simulated the ring until the drawing;
- bare: the schematic with no wire at all.

      python3 studies/ring_layout/ratios.py

## Results

The run of `ratios.py` at 3d60ae6, in MHz:

| corner | band | extracted (MHz) | estimated (MHz) | bare (MHz) | extracted / estimated | extracted / bare |
|---|---|---|---|---|---|---|
| tt | 0 at 0.64 vdd | 1039.0 | 1065.5 | 1301.4 | 0.975 | 0.798 |
| tt | 7 at 0.30 vdd | 269.1 | 279.7 | 294.8 | 0.962 | 0.913 |
| ss | 0 at 0.64 vdd | 852.0 | 871.3 | 1051.6 | 0.978 | 0.810 |
| ss | 7 at 0.30 vdd | 217.7 | 226.7 | 237.5 | 0.960 | 0.917 |
| ff | 0 at 0.64 vdd | 1263.3 | 1352.0 | 1665.1 | 0.934 | 0.759 |
| ff | 7 at 0.30 vdd | 337.5 | 360.6 | 382.9 | 0.936 | 0.881 |
| ss_cold | 0 at 0.64 vdd | 843.6 | 856.9 | 1055.5 | 0.984 | 0.799 |
| ss_cold | 7 at 0.30 vdd | 173.2 | 178.2 | 187.1 | 0.972 | 0.926 |

The drawing costs 1.6 to 4.0 % against the estimate at tt, ss and the cold crossing, and 6.4 to
6.6 % at ff. The drawn nodes carry more than the estimate gave them (20.8 fF on each node in the
extraction, against about 12.5 fF of estimated wire and 1.5 to 3.9 fF on each bank plate), and at ff the devices' own capacitance is least, so the same extra wire weighs
most there. Against the bare schematic the drawn ring keeps 0.76 to 0.81 of band 0 and 0.88
to 0.93 of band 7. ring_range_high asks at least 775 MHz; the least is 843.6 MHz at ss, -40 C,
1.71 V, 8.8 % over. No stage, bank or V-to-I was resized for it.

## Node loads

Each ring node carries the same extracted load, within 0.55 %: 20.76 to 20.87 fF in all
(`build/extracted/ring.spice`, the sum of every capacitor on the net), of which 4.65 fF is the
coupling that Magic gives each node to its own bank plates and 2.88 to 2.92 fF the coupling to
the other node of its stage. The two hops that cross the strip (stages 0 and 2) are drawn as a
metal3 C of the length of the two hops that run along it (stages 1 and 3), and a short pad on
each node takes up what is left. The first drawing had straight hops across the strip and carried
18.7 to 21.3 fF (`doc/attempts/ring_layout.md`).

## The split of the V-to-I

The V-to-I and the fixed source left `circuits/ring.spice` for `circuits/vtoi.spice` before the
drawing. One run of each bench at tt before the split (the clean-clone CI run at d277b4f) and
after it (`signoff sim signoff/lockhalfstep.toml BENCH --corner tt` on the split tree, with the
estimated wires still in):

| bench | figure | before | after |
|---|---|---|---|
| ring | range_low, range_high (MHz) | 279.5, 1063 | 279.5, 1063 |
| ring | band_overlap (%), ring_start (ns) | 71.46, 4.786 | 71.46, 4.786 |
| model | bandwidth (MHz), peaking (dB) | 2.20935, 1.07244 | 2.20975, 1.0723 |
| model | lock voltage (V), Kvco (MHz/V) | 0.92435, 552.22 | 0.924355, 552.316 |
| model | spur_ref (dBc) | -85.545 | -85.543 |
| model | spur_half_ref (dBc), the wake deck's alternation (ps) | -74.67, 8.11 | -75.16, 7.66 |
| model | standby supply current (uA) | 288.160 | 288.161 |
| jitter | random_jitter (ps) | 9.1685 | 9.185 |

The wake deck's alternation is mostly step error of that deck (the pending finding
divider_alternation_wake_step), and it read 8.24 and 8.11 ps on earlier commits with the same
circuits; spur_half_ref follows it. Every other figure moved by less than 0.2 %.

## The loop on the drawn ring

With the extracted ring the band search at N = 15.5 picks band 0 at tt and ss and band 2 at ff
(band 1 at tt on the schematic ring with estimated wires), and the loop's figures move as below
(model bench, clean-clone CI runs at d277b4f and 3d60ae6):

| corner | Kvco (MHz/V) | bandwidth (MHz) | peaking (dB) | least margin (vdd) |
|---|---|---|---|---|
| tt | 552 to 674 | 2.209 to 2.707 | 1.072 to 0.934 | 0.109 to 0.107 |
| ss | 500 | 2.252 to 2.141 | 0.870 to 0.899 | 0.093 |
| ff | 606 | 2.633 to 2.343 | 1.168 to 1.270 | 0.081 |

At the temperature ends (`make model-temperature` at 3d60ae6, `studies/model_temperature/`) the
bandwidth runs from 2.32 to 2.86 MHz and the peaking stays at or under 1.16 dB, against 2.07 to
3.04 MHz and 1.16 dB on the schematic ring, and the least margin of any code's lock voltage from
the window's edges is 0.071 vdd (0.043 before).

Bandwidth moved by more than 10 % at tt (+22.5 %) and ff (-11 %), so the filter was derived again
from the extracted curves. The spread now comes from Kvco at each corner's searched band (500 to
674 MHz/V, and 738 MHz/V at tt, -40 C), not from the filter. A scratch computation with
`model/loop.py` on the block parameters of the CI run at 3d60ae6 gives, for R scaled from its
8.1 kOhm:

| R | tt bandwidth, peaking | ss bandwidth, peaking | ff bandwidth, peaking |
|---|---|---|---|
| 1.0 | 2.707 MHz, 0.934 dB | 2.141 MHz, 0.899 dB | 2.343 MHz, 1.270 dB |
| 0.9 | 2.411 MHz, 1.086 dB | 1.904 MHz, 1.045 dB | 2.128 MHz, 1.476 dB |
| 0.85 | 2.272 MHz, 1.179 dB | 1.792 MHz, 1.135 dB | 2.029 MHz, 1.600 dB |

A smaller R takes tt back to the 2.2 MHz of the schematic ring but ss down toward 1.8 MHz and ff's
peaking up toward 1.6 dB, while every corner and temperature end already lies within 2.1 to 2.9
MHz and 1.3 dB today, with more room to the limits (1.2 to 3.5 MHz, 2 dB) than on the schematic
ring. The filter, the pump current and the search margin are therefore kept.
