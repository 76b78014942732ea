# Mismatch of the 25 MHz spur

At N = 15.5 the divider's output edges are launched alternately from the clock's rising and
falling edges, so any skew between the two paths makes the output periods alternate, and the
loop turns that alternation into the 25 MHz spur. The model bench measures the alternation once
a corner without mismatch. This study gives its spread over 20 mismatch samples at tt, which the
model bench cannot afford (each sample would rerun all of it).

The deck (`spur.sp`) is the divider of `circuits/divider.spice` at N = 15.5, clocked by two phase
buffers whose inputs carry the ring's node swing and edges through 500 Ohm, as in the halfstep
bench, with the PFD's input as its load. It runs four output periods after the first edge
(about 29 CPU-seconds a sample on the first drawn cell). `lockhalfstep/spur.py` takes the mean period that ends on a
rising input edge minus the mean that ends on a falling one, and `results.py` turns each
sample's alternation into dBc with the model's own relation (`model/loop.py`,
`half_reference_spur_dbc`) and the loop parameters of a model bench run at tt.

`make spur-mismatch` runs the model bench and the deck on the schematic and with the extracted
1/1.5 cell (`SPUR_NETLISTS=schematic` leaves the layout out), then writes `results.md`. The row
in `spur.toml` is information only. Its 60 ps is twice the specification's 30 ps edge skew.

## Results

At tt, with the loop of the model bench (its 1/1.5 cell extracted), the worst of 20 samples is
42.4 ps of alternation (-60.3 dBc) on the schematic and 36.0 ps (-61.7 dBc) with the extracted
1/1.5 cell and the other blocks on the schematic, against -35 dBc (`results.md`, runs at 1b85ec0,
after the cell's local clocks, held swallow samples and the strobe's later clocks). The first
extracted cell, with one-finger local clocks and the strobe on its old clocks, gave 25.7 ps
(-63.6 dBc) on the schematic and 35.0 ps (-60.9 dBc) extracted. The model bench's own figure at
tt is -103.5 dBc from 0.29 ps.
