# Ring frequency after en

`drift.py` runs the ring with its bias and the input stages of its eight phase buffers, with vctrl
and the band held, for 3 us after en, and prints the frequency in 20 ns windows from 50 ns after
en together with the filtered gate's offset from the reference diode (pf minus ib). The loop
bench presets the filter from a lock voltage measured on the ring alone, so the ring must not move
once it has started. We hold it to 0.05 % from 50 ns to 3 us.

    python3 studies/ring_drift/drift.py --corner tt --vctrl 0.82 --band 0 --record studies/ring_drift/results.md
    python3 studies/ring_drift/drift.py --corner ss --vctrl 1.042 --band 0 --record studies/ring_drift/results.md
    python3 studies/ring_drift/drift.py --corner ff --vctrl 0.6559 --band 0 --record studies/ring_drift/results.md

Each corner runs band 0 at its lock voltage for 775 MHz (vctrl_775_v of the ring bench). The
corners are those of the locked rows, with the kit's model files named directly in the deck.
A 3 us run takes 2.5 to 3.7 CPU minutes. `results.md` holds the latest run of each setting
with the commit it ran on, and below the table the attempts on the bank plates.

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
capacitor from an internal copy of en (enbb) to pf, returns the charge at the same edge.

The kick grows relative to XCK from ss to ff, because the drain falls further from the higher
vdd at ff, so no size cancels it at every corner. XCK was first set to 2.3 um from runs
at tt and ss, but those ss runs still carried the bank plates' creep. With the keepers in, 2.3 um
over-cancels slightly at ss (0.021 %) and under-cancels at ff in band 0 at the bottom of the
window (0.064 %), where the fixed source carries a large share of the ring's current. 2.4 um
puts both just inside 0.05 % (ss 0.047 %, ff 0.044 %), with little margin.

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
