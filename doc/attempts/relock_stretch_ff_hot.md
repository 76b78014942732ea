# Relock stretch at ff, 125 C, 1.71 V

At ff, 125 C, 1.71 V (res low, cap low) the model bench gave a relock of 1.16 us after 100 us of
standby at 49b2d35, over the 1 us stretch row, because the isolated filter drifted 34.3 mV in
standby. On the circuits at 3de7e1b it gives 1.18 us with 35.4 mV (lock at 0.686 V in band 1).
The second attempt below brings it to 0.06 us and is kept in `circuits/loopfilter.spice`.

## Where the charge comes from

The standby state was held in a scratch deck of the model bench's standby blocks (bias, pump
with en low, filter with iso high and preset 00, ring stopped in band 0) at ff, 125 C, 1.71 V,
on the filter at 3de7e1b. vctrl was held by a source at 0.776 V, the lock voltage of the run at
49b2d35, and a 0 V source in series with every filter terminal on vctrl, zc, mid, cp and fout
gave each device's current from an `.op`. The vctrl source sinks 23.3 nA, so vctrl rises in
standby (the model bench's standby deck on the same filter gives +34.4 mV in 100 us, or 23 nA on
67 pF).

| device | where | current into vctrl (nA) |
|---|---|---|
| XMPSHI, level switch PMOS to v_hi | vctrl | 7.77 |
| XMPSMD, level switch PMOS to v_mid | vctrl | 7.76 |
| XMPSLO, level switch PMOS to v_lo | vctrl | 7.76 |
| XMPS2, T-switch PMOS | vctrl | 0.12 |
| XMNS2, T-switch NMOS | vctrl | -0.09 |
| XMPSBY and XMNSBY, bypass across R | vctrl and zc | 0.03 and -0.03 on each side |
| XMNSLO, XMNSMD, XMNSHI, level switch NMOS | vctrl | -0.03 each |
| ring V-to-I input (gates only) | vctrl | 0 |

With preset 00 both ends of the preset divider are off, and the leakage of the 8 um top PMOS
(XMPDT) lifts the whole divider to 1.58 V. Each level switch PMOS then has its source 0.8 V
above vctrl and its gate only 0.13 V above its source, and at ff, 125 C that is 7.8 nA each. The
T-switch does its job, since the follower keeps mid within 0.5 mV of vctrl and the two S2
devices leak about 0.1 nA each. The pump's output devices reach vctrl only through cp and S1,
which the follower holds as well, and the kit's 01v8 models carry no gate current, so the ring's
input draws nothing.

## Attempts

Every attempt keeps the divider, its decode and the T-switch as they were. The level switches no
longer go to vctrl directly. They join on a new node (level), which reaches vctrl through one
series pair switched by pon, the divider's own enable. In standby a small pair on iso ties level
to the follower's output, as S3 does for mid, so the 23 nA of the level switches flows into the
follower and the series pair has only the follower's offset across it. The logic never drives a
preset while iso is high (BIAS_WAIT, LOAD, SEARCH, PRESET and CAL_FAIL keep iso low, and CLOSED
and PARKED keep preset 00), so the hold pair and the series pair are never both on. Each attempt
adds 2 fF of estimated wire on level and carries junction areas on every new device.

Standby was checked in the scratch decks above at ff, 125 C, 1.71 V and 0.776 V: the net current
into vctrl from the `.op` deck, and the drift in 100 us from the model bench's standby deck run
alone. The preset was checked in a scratch deck of the filter alone at ss, 1.71 V, res high, cap
high, at 125 C and at -40 C. vctrl starts at 0 V and is preset to v_mid, then v_lo, then v_hi,
3 us at each, and the table gives vctrl's distance from the divider tap (from a `.dc` of the
same deck) 2 us into each step.

| | level switches N/P (um) | series pair N/P (um) | into vctrl (nA) | drift (mV) | preset error at 125 C, v_mid, v_lo, v_hi (mV) | the same at -40 C (mV) |
|---|---|---|---|---|---|---|
| 3de7e1b | 2/4 | none | 23.3 | 34.4 | -36.0, 7.1, -48.7 | -37.1, 3.9, -229.4 |
| attempt 1 | 2/4 | 4/8 | 0.07 | 0.10 | -46.6, 9.5, -70.2 | -46.9, 5.3, -257.1 |
| attempt 2 | 3/6 | 8/16 | 0.09 | 0.13 | -32.6, 6.4, -44.9 | -31.8, 3.6, -221.3 |

Attempt 1 removed the leak, but its series pair left every preset step further from its tap (up
to 21 mV more at 2 us), so it was not run on a bench. Attempt 2 makes the series pair as wide as
S2, four times the first level switches, and the level switches 1.5 times wider. Their extra
junctions sit on level, which the follower holds in standby. Every preset step then ends a
little closer to its tap than at 3de7e1b. The slow v_hi step at -40 C comes from the level
switch itself, whose two halves are both near threshold there, and is not changed here.

## Attempt 2 on the benches (kept)

Model bench (`signoff sim signoff/lockhalfstep.toml model`, schematic, N = 15.5) at 491f3fd,
with the same bench at 3de7e1b at ff, 125 C, 1.71 V and the clean-clone CI run at 2a184e1 at the
locked corners. The circuits did not change between 2a184e1 and 3de7e1b.

| point | relock before (us) | relock after (us) | drift before (mV) | drift after (mV) | iso kicks before (mV) | iso kicks after (mV) |
|---|---|---|---|---|---|---|
| ff, 125 C, 1.71 V | 1.18 | 0.06 | 35.35 | 0.13 | 0.34 | 0.15 |
| tt | 0.14 | 0.14 | -0.002 | -0.002 | 0.07 | 0.07 |
| ss | 0.18 | 0.18 | 0.97 | 0.10 | 0.07 | 0.06 |
| ff | 0.16 | 0.16 | 0.005 | 0.005 | 0.16 | 0.16 |

Bandwidth, peaking, the 25 MHz spur and the searched bands read the same at every point. The
50 MHz spur reads -75.67 dBc at ss against -75.63 dBc, and -69.83 dBc at ff, 125 C, 1.71 V
against -67.45 dBc. We take that to come from the lock-time leak into vctrl, which the `.op`
deck with iso low puts at 17 nA against 23 nA before.

The pump bench (`signoff sim signoff/lockhalfstep.toml pump`, schematic) at 491f3fd gives a
static phase error of 30.59, 37.94 and 26.60 ps at tt, ss and ff, against 30.59, 38.12 and
26.60 ps in the CI run at 2a184e1. Its 20 mismatch samples read at most 52.01, 61.19 and
44.28 ps at tt, ss and ff (52.01 ps at tt in the CI run).
