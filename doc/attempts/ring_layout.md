# Drawing the ring (ring_range_high, equal node loads)

ring_range_high asks band 0 at 0.64 of vdd to reach 775 MHz on the extracted ring at tt, ss, ff
and ss, -40 C, 1.71 V, and the plan asks 5 % over it at the cold crossing (813.75 MHz). With the
floorplan's estimated wires the schematic gave 856.9 MHz there. Every figure below is from
`signoff sim signoff/ring.toml ring --corner ss_cold` on the extracted netlist.

## Attempt 1: straight hops

The stages sit in a 2 x 2 block (stage 0 bottom right, 1 top right, 2 top left, 3 bottom left)
with the buffer strip across the middle, and each node's hop takes the shortest metal2 and
metal3 path to the next stage. DRC and LVS were clean after the three failures in
`doc/failures.rst` (Ring layout). Cell 52.0 x 74.76 um. The extracted ring gave 854.2 MHz, 10.2 %
over 775, but the nodes did not carry the same load: 18.7 to 19.0 fF on stages 0 and 2, whose
hops cross the strip in about 11 um, and 20.8 to 21.3 fF on stages 1 and 3, whose hops run 24 um
along it, with the coupling between the two nodes of a stage at 2.03, 3.19, 2.03 and 2.68 fF.
Unequal stage loads give unequal stage delays, which the phase spacing rows see directly.

## Attempt 2: matched hops

The hops across the strip became a metal3 C of the same length as the hops along it, the pairs
run at fixed spacings, the band straps cross the strip inside the Cs (so every hop passes the
same straps) and a per-node pad of 0 to 4 um trims the rest. Every node now carries 20.76 to
20.87 fF and every pair couples by 2.88 to 2.92 fF. Cell 56.76 x 74.76 um (4243 um2). The
extracted ring gives 843.6 MHz, 8.8 % over 775, which meets the 5 % margin, so no device was
resized. The figures at every corner are in `studies/ring_layout/README.md`.
