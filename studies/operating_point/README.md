# Operating points at ff

At ff, plain gmin stepping can end on an operating point that no powered-up circuit reaches (the
wake study found the bias enable inverter at 0.64 V and every flip-flop output near 0.85 V), so the
wake study and the divider bench's ring run start from zero with the supplies on. This study
checks every other bench at ff against such a start:

```
make operating-point
python3 studies/operating_point/start_from_zero.py studies/operating_point/ff.md RUN_NAME ff BENCH=FOLDER ...
```

Each FOLDER is a `signoff sim` output folder that holds that bench at ff. `ff.md` (generated) holds
the run made on the netlists of 3de7e1b at ff (the 1/1.5 cell extracted from its layout, every
other block from its schematic), each bench from its own `signoff sim signoff/lockhalfstep.toml
BENCH --corner ff` run, with the study's code at the commit that `ff.md` names.

## How each bench is run again

The deck benches (ring, pump and phases) run again from the decks that signoff wrote, with
`option bypass=0` and `optran 0 0 0 50n 20u 0` (a 20 us transient from zero with the supplies
on) before the first analysis and after every reset.

The model and loop benches write their decks from Python, and every deck takes the plain
operating point, which needed gmin stepping in every one at ff. The study runs both benches
again in its own process with the product's ngspice calls replaced, so nothing in the product
reads a switch for it. A deck without `.ic` gets the same start from zero. The optran transient
does not hold `.ic` nodes, so a deck with `.ic` (the model bench's standby deck, and the loop
bench's settling, preset and short decks, which also run through a pipe) first runs to the state
that a start from zero reaches with its `.ic` nodes held by sources. It then takes its operating
point by Newton's method from there (a `.nodeset` of every node) with `.ic` in place, as in the
plain run. The loop bench runs once in the two-run form that CI runs at ff, including its model
comparison.

Every operating point of both benches is also compared node by node. Each deck is cut to one
operating point (its `.control` block reduced to the alter, alterparam and reset commands before
that analysis and a 2 ps transient), and four runs of it are set against each other: plain, from
zero, Newton from the state reached from zero, and source stepping.

## Results

Every figure of every bench agrees with its plain run. No row's verdict changes, and no
margin moves by more than 2 % of itself. The largest differences at the rows are the model
bench's bandwidth (2.648 MHz plain, 2.638 MHz from zero), peaking (1.163 and 1.166 dB), the
half-reference spur (-80.46 and -80.20 dBc) and the loop bench's model agreement (3.79 and
4.08 %). The loop locks in both runs, and its power in lock is 7.067 and 7.069 mW. Other figures
that move are the ring bench's start time (3.76 and 4.16 ns, which depends on the state the
stopped ring rests in), the pump bench's static error (26.6 and 27.8 ps), the model bench's
Kvco (687.9 and 685.4 MHz/V) and the short run's preset (0.83066 and 0.83055 V), with its last
error after the positive offset at -104.8 and -82.5 ps. The preset comes from the open-loop
preset run, whose frequency differs by 0.011 % (776.177 and 776.260 MHz) although that run
started from the same plain operating point in both and its vctrl differed by 9 uV. A 0.11 mV
preset runs the ring about 76 kHz off, which moves the last error by some 20 ps over the ten
cycles.

Node by node the plain operating points are sound wherever a second method finds one. Source
stepping gives every plain operating point of the ring, pump, filter and settling decks within
0.12 mV at the ring's nodes and 0.65 mV at the filter's standby follower, and the supply
current within 5 nA. The differences that remain come from two causes.

- The start from zero has not settled after 20 us at nodes that nothing drives at -40 C. The
  stopped ring's internal supply rests 0.5 to 0.7 V below its plain value (below ground), and
  the loop filter's standby follower and preset divider, both off, rest up to 0.57 V away. Newton's
  method started from that state goes back to the plain point within 0.83 mV in every such deck
  (some of them only after gmin stepping), so these nodes mark the end of a 20 us transient and
  not a second operating point.
- The divider at rest has more than one operating point. While the ring is stopped, both taps
  are low, so the strobe's local clocks cp and cn are both high, and in each retiming latch the
  input's NMOS and the keeper's NMOS conduct at once. The 1/1.5 cell's input latch (node mc) is
  built the same way.
  Plain gmin stepping ends with mod0 at 1.10 V, the strobe's latch node en at 0.45 V and the
  1/1.5 cell's node mc at 0.33 V, and 0.29 mA more from the supply (1.82 against 1.52 mA in the
  preset deck). The start from zero ends with them at the rails. Newton's method from there
  stays at the rails in the preset deck's node check, and falls back on gmin stepping and
  returns to the plain point in the short and wake decks, so both are operating points. In the
  loop bench's rerun the two went the other way, and its short run started from the rails.
  Source stepping fails in every deck that holds the divider. The ring starts within the first
  10 ns of each run and clocks the divider, whose output run holds until it is released, so the state
  the divider rests in is gone before any figure is taken. Every one of those points drew a
  crowbar current, and buffer 4 now holds the 180 deg tap high while the ring is stopped
  (described in "Divider at rest" among the attempts records).

The ring, pump and phases figures were also within the same few digits in the first run of this
study, on the decks of the clean-clone CI run at 0a9fead.

## What is left out

The printed CPU figures are left out of the tables. The ring, pump and phases benches are
compared figure by figure only. The loop bench's whole-transistor form, which
CI does not run at ff, was not rerun. Temperatures and supplies other than the ff corner's
(-40 C, 1.89 V) were not run.
