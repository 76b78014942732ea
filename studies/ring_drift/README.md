# Ring frequency after en

`drift.py` runs the ring with its bias and the input stages of its eight phase buffers, with vctrl
and the band held, for 3 us after en, and prints the frequency in 20 ns windows from 50 ns after
en together with the filtered gate's offset from the reference diode (pf minus ib). The loop
bench presets the filter from a lock voltage measured on the ring alone, so the ring must not move
once it has started. We hold it to 0.05 % from 50 ns to 3 us.

    python3 studies/ring_drift/drift.py --corner tt --vctrl 0.7174 --band 0 --record studies/ring_drift/results.md
    python3 studies/ring_drift/drift.py --corner ss --vctrl 0.9061 --band 0 --record studies/ring_drift/results.md
    python3 studies/ring_drift/drift.py --corner ff --vctrl 0.696 --band 1 --record studies/ring_drift/results.md

Each corner runs the band that the logic's search picked for 775 MHz when the rows were taken
(band 1 at ff, band 0 at tt and ss), at the control voltage where the ring bench's band curve for
it crosses 775 MHz. With the extracted 1/1.5 cell the loop bench of the clean-clone CI run at
2a184e1 searches band 1 at tt and band 2 at ff, where this study has not been run. That bench's
own drift figure (the ring alone held 1 us at that band's lock voltage) reads -0.014, -0.004
and -0.006 % at tt, ss and ff. The
corners are those of the locked rows, with the kit's model files named directly in the deck.
A 3 us run takes 2.5 to 3.7 CPU minutes. `results.md` holds the latest run of each setting
with the commit it ran on, and below the table the attempts on the bank plates and on the
kick cancel.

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
57 ns (5.5 pF on a 10 uA diode), which alone leaves about 1.3 mV at 50 ns. So XMCK returns the
charge at the same edge. It is a PMOS of the fixed source's length with its gate on pf and its
source and drain on an internal copy of en (enbb).

The cancel has to follow the kick over the corners. We put a 0 V source in series with the cancel
device and another in the fixed source's gate and ran this deck for 0.3 us at each corner
(schematic, ring of b80cc13, XMCK in a scratch copy of it). By 50 ns after en the kick stays
between 34.4 and 34.9 fC at tt, ss and ff. The MIM capacitor that did the job before (XCK,
2.95 um) returned 34.6, 38.9 and 30.4 fC, because the kit's MIM corners move
a plate this small by +18 and -16 % (capacitance per area and edge width), far more than the
supply makes up. It over-cancelled at ss and under-cancelled at ff, and no size met both with
margin. On the first-cut ring 2.4 um gave 0.047 % at ss and 0.039 % at ff, and on the resized ring
2.95 um gave 0.053 % and 0.034 %.

XMCK turns on as enbb rises, with the same source-gate voltage as the fixed source, so its
channel charge follows the fixed source's over process and temperature, and its overlap charge
sits on the same oxide. At w=40 l=0.5 it returns 34.2, 34.7 and 34.5 fC, and the study gives
0.010 % at tt, 0.008 % at ss and 0.012 % at ff (results.md, c5398b0). What is left at ff comes
mostly from the bypass's release about 150 ns after en.

## Switched-off bank nodes

Before the keepers, the ring at ss in band 0 still rose 0.26 % over 3 us while pf, ib and vring
stayed within 0.01 mV, and in band 7, with every bank switch closed, it stayed within 0.022 %.
An open bank leaves the plate between its MIM capacitors and its switch floating. While the ring
is stopped the plate sits at 0 V, and a node held high then sits at the sagging vring (0.27 V at
ss). On the first swing such a plate is pushed about 0.25 V below vss, where its own switch
conducts in reverse and clamps it. It climbs back only through the switch's subthreshold
current, logarithmically in time, and the plate's junction capacitance falls as it climbs. The
plates of nodes held low start at their steady level and do not move. At tt and ff the currents
are too small to move the clamped plates within 3 us, so only ss drifted.

A keeper now ties every open bank's plate to its own node: a minimum PMOS from the node to the
plate with its gate on the band bit, so it is on exactly while the bank is off. It conducts near
the top of each swing, the plate then swings from about 0.08 V to the node's top, and the switch
never clamps. The plate settles within a few ns after en and after a band change, because the
keeper's on-resistance times the bank capacitance is about 1 ns. Placed across the MIM, the
keeper's resistance does not load the node. What the node sees of an open bank is the switch's
junction and overlap plus about 1 fF of keeper, instead of 0.93 of the junction through the MIM,
which makes band 0 about 2 % slower at every corner.

A pull-up to vdd (PMOS w=0.42 l=4) was tried first. It stopped the creep but dropped band 0 at ss
from 771 to 670 MHz, because its 14 fF of gate sat on every plate and it lifted the plate's swing
above vdd, where its drain forward-biased to the n-well at the top of each swing. A keeper of
order MOhm would settle in 65 ns or more at every temperature, so it would bring a drift back at
tt, and a MOhm of res_high_po carries tens of fF of its own substrate capacitance.
