# Logic power (logic_power)

The row holds flow.power_mw to 0.5 mW. The flow bench takes it with OpenSTA at tt_025C_1v80 on
the routed netlist and the flow's extracted parasitics (`flow/power.tcl`), with both clocks at
50 MHz as in lock. The clocks toggle every cycle, and every other net gets OpenSTA's default
activity propagated from the inputs, since no simulation activity is read. The first three
attempts changed only the clock tree and missed. The fourth gates the clocks of the registers
that sit idle in lock and meets the row with 0.413 mW.

| Attempt | Change | Power (mW) | Run |
|---|---|---|---|
| 1 | stock tree, 20 clkbuf_16 | 0.80 | flow script before its first commit |
| 2 | tree of clkbuf_8 | 0.70 | flow script before its first commit |
| 3 | tree of clkbuf_4, clusters of 30 within 60 um | 0.6548 | flow bench at eacd4e1 |
| 4 | attempt 3 with six clock gates (below) | 0.4131 | flow bench at cd13fac |

## Why the tree alone could not do it

In attempt 3 the 163 flip-flops' clock pins took 0.33 mW, the tree 0.22 mW and the rest
0.08 mW. A flip-flop's clock pin costs the same whether it has a reset or not. With CLK at
50 MHz, D and the reset held, a scratch STA run on single cells at tt_025C_1v80 gives
2.036 uW for dfxtp_1 and 2.062 uW for dfrtp_1, so dropping resets saves about 1 % of that
share. Only registers that are not clocked save power here.

## Clock gating

Each idle group is clocked through `clock_gate` (`rtl/clock_gate.sv`), which is the kit's
sky130_fd_sc_hd__dlclkp_1 in synthesis and a latch and an AND gate in Icarus. The latch is open
while the clock is low, so the gated clock has no glitch for any enable that meets the cell's
setup check. Every enable covers each cycle in which a register of its group can change, so the
behaviour is unchanged. A dlclkp_1 costs about one flip-flop: in the same
scratch run its clock pin takes 1.33 uW with GATE low and 2.25 uW with GATE high.

| Gate | Registers | Clock runs when | Enable duty, propagated | Enable in lock |
|---|---|---|---|---|
| band search | 39 | start, abort, busy, or a done pulse to clear | 0.021 | 0 |
| sequencer | 24 | out of CLOSED, CAL_FAIL and PARKED in standby, on disable, a recalibration request or pending one, or loop_start to clear | 1.000 | 0 |
| lock detector window results | 18 | clear, start, wake, the last cycle of a window, or a pulse to clear | 0.843 | 2 cycles in 256 |
| output register | 14 | a control to change, or the ratio to load | 0.435 | 0 |
| APB registers | 13 | an APB write, recal_request to clear, or lost_lock to set | 0.135 | 0 |
| standby controller | 5 | out of AWAKE, asked to sleep, or release to clear | 0.000 | 0 |

Register counts are the sinks that TritonCTS reports for each gated net at cd13fac. The other
43 ref_clk registers (the reset synchroniser, the ref_clk side of the crossing and the lock
detector's window counter) and the 9 on div_clk run in lock and stay ungated. The propagated
duties are read from the GATE pins in the same STA setup as `flow/power.tcl`. Each is at or
above its lock value, so the gating does not make the row figure optimistic. The cocotb case
clocks_stopped_in_lock checks the lock values over four windows.

The flow bench at cd13fac gives 0.2118 mW in registers, 0.1793 mW in the clock network (tree
and gates) and 0.0220 mW in other logic. With the GATE activities set by hand in a scratch STA
run on the same routed netlist, the enables at their lock values give 0.228 mW, and every gate
held open gives 0.661 mW, above attempt 3 by the six gates.

The flow needed no new setting. TritonCTS builds a tree below each gate, taking the gates as
sinks of ref_clk, and the dlclkp_1 view carries setup and hold arcs from GATE to CLK, so
OpenSTA times the enables as it does any register input. A scratch run with the flow's final
SDC and parasitics at cd13fac gives the worst GATE slacks below, and the flow bench's own rows
include these paths.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss_100C_1v60 | 13.07 | 1.84 |
| ff_n40C_1v95 | 15.08 | 0.62 |

The other flow rows at cd13fac: setup slack 3.122 and 5.131 ns and hold slack 0.274 and
0.133 ns at the slow and fast corners, no router or antenna violation, and five Gray paths under
their bound at each corner. The logic bench at 388026b runs 80 cases with no failure. With
`faults/logic_gray_decode.patch` applied to the same commit, 78 of the 80 fail.
