# Ring frequency after en

`drift.py` runs the ring with its bias and the input stages of its eight phase buffers, with vctrl
and the band held, for 3 us after en, and prints the frequency in 20 ns windows from 50 ns after
en together with the filtered gate's offset from the reference diode (pf minus ib). The loop
bench presets the filter from a lock voltage measured on the ring alone, so the ring must not move
once it has started. We hold it to 0.05 % from 50 ns to 3 us.

    python3 studies/ring_drift/drift.py --corner tt --vctrl 0.78 --band 0 --record studies/ring_drift/results.md
    python3 studies/ring_drift/drift.py --corner ss --vctrl 1.0 --band 0 --record studies/ring_drift/results.md
    python3 studies/ring_drift/drift.py --corner ff --vctrl 0.8 --band 2 --record studies/ring_drift/results.md

The corners are those of the locked rows, with the kit's model files named directly in the deck.
A 3 us run takes 2.5 to 3 CPU minutes. `results.md` holds the latest run of each setting with
the commit it ran on. The ss band 0 and ff rows were made at c59afaa with only the loop bench's
code uncommitted, hence the -dirty mark; ring.spice was the committed one.

## What moved the ring

In the first ring the fixed source's gate (pf, 365 kOhm and 5 pF, about 2 us) started 4.2 mV below
the reference diode (1 us run at tt on the first ring: 773.3 MHz 50 ns after en, 771.3 MHz at
750 ns, still falling). Most of that charge came from the fixed source's drain, which falls from
vdd to about 1.2 V when the feed switch closes and pulls pf down through the wide device's
gate-drain capacitance. The bypass opened at the same moment, so pf kept the error and recovered
through the filter.

Two changes fix it. The bypass is now released from its own RC (200 kOhm, 1.07 pF) about 150 ns
after en, and half-size dummies on pf take back its channel charge. While the bypass is closed,
the reference diode absorbs what is left of the kick, but it does so with a time constant of about
57 ns (5.5 pF on a 10 uA diode), which alone leaves about 1.3 mV at 50 ns. So XCK, a small MIM
capacitor from an internal copy of en (enbb) to pf, returns the charge at the same edge. Its size
was set from runs of 2.1 to 3.2 um sides at tt and 1.8 to 2.35 um at ss. The kick grows relative
to XCK from ss to ff, so 2.3 um leaves tt near zero, ss slightly over and ff slightly under.

## Switched-off bank nodes

At ss in band 0 the ring still rises 0.26 % over 3 us while pf, ib and vring stay within
0.01 mV. In band 7 at ss, with every bank switch closed, it stays within 0.022 %. When a bank is switched off, the
node between its MIM capacitors and its switch floats. It is clamped near vss at the bottom of
each swing by the switch, and its level creeps with the switch's leakage, which is largest at
125 C. A DC pull-up on every off bank node removes the creep (PMOS w=0.42 l=4 to vdd: flat from
75 ns), but at that strength it loads the bank and drops band 0 at ss from 771 to 670 MHz, so it
is not in the ring. A pull-up of several MOhm should keep the range, and it needs its own band
curves at every corner and crossing.
