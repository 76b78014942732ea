# Operating points at ff

At ff, plain gmin stepping can end on an operating point that is no solution of the circuit (the
wake study found the bias enable inverter at 0.64 V and every flip-flop output near 0.85 V), so the
wake study and the divider bench's ring run start from zero with the supplies on. This study runs
the other deck benches (ring, pump, phases) at ff again from the decks that signoff wrote, with
every operating point taken from a 20 us transient from zero, and sets their figures beside the
plain run's:

```
python3 studies/operating_point/start_from_zero.py studies/operating_point/ff.md RUN_NAME RUN_FOLDER ff
```

`ff.md` (generated) holds the run made on the decks of the clean-clone CI run at 0a9fead. Every
figure agrees within its last digit or two except the ring's start time (4.1 ns plain, 6.7 ns from
zero, against the 20 ns row), which depends on the state the stopped ring rests in, and the pump's
static error (26.6 and 27.8 ps). The model and loop benches, which write their decks from Python,
are not rerun here.
