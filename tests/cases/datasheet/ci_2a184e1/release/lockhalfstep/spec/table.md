| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistor loop at N = 15.5 from a 2 ns phase error: last 0.5 us of phase errors under 100 ps, no slipped edge, output within 0.1 % of 775 MHz | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| transistor loop at N = 15.5 from a 2 ns phase error: last 0.5 us of phase errors under 100 ps, no slipped edge, output within 0.1 % of 775 MHz | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| largest difference of the phase-error responses, transistors against model, share of the step | at most 20 | 4.41 | % | tt | 3.2 | 4.41 | met on the schematic |
| analog loop at 775 MHz with eight 50 fF loads; with logic_power the IP stays within 9 mW | at most 8.5 | 5.97 | mW | tt | 5.97 | 5.97 | met on the schematic |
| wrong output periods over the 16 codes at 400 and 775 MHz and at the ring's fastest setting | at most 0 | 0 | periods | tt | 0 | 0 | met on the schematic |
| divider_ratios at -40 and 125 C at 1.71 V | at most 0 | 0 | periods | tt temp=-40 vdd=1.71 | 0 | 0 | met on the schematic |
| closed-loop -3 dB bandwidth at N = 15.5 in the searched band (model) | at least 1.2, at most 3.5 | 2.6479 | MHz | ff | 2.214 | 2.6479 | met on the schematic |
| closed-loop peaking at N = 15.5 in the searched band (model) | at most 2 | 1.1631 | dB | ff | 0.8701 | 1.1631 | met on the schematic |
| 25 MHz spur at N = 15.5 from the divider's edge skew, the pump and the ring's gain (model) | at most -35 | -80.457 | dBc | ff | -103.5 | -80.457 | met on the schematic |
| 50 MHz reference spur from the pump's ripple and the ring's gain (model) | at most -35 | -75.632 | dBc | ss | -76.111 | -75.632 | met on the schematic |
| time from wake after 100 us of standby to a phase error that stays under 200 ps (model) | at most 2 | 0.18 | us | ss | 0.14 | 0.18 | met on the schematic |
| relock within 1 us (model) | at most 1 | 0.18 | us | ss | 0.14 | 0.18 | met on the schematic (stretch) |
| codes of the 16 whose band, chosen by the logic's search on this corner's band curves, misses the target (model) | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| lowest frequency of the slowest band over the control window, 0.30 to 0.64 of vdd (schematic) | at most 400 | 360.3 | MHz | ff | 226.7 | 360.3 | met on the schematic |
| highest frequency of the fastest band over the control window, 0.30 to 0.64 of vdd (schematic) | at least 775 | 869.7 | MHz | ss | 869.7 | 1345 | met on the schematic |
| least overlap of adjacent bands, as a share of the narrower band's span (schematic) | at least 10 | 62.72 | % | ss | 62.72 | 78.47 | met on the schematic |
| first full-swing edge after en rises, from the stopped state, no initial condition (schematic) | at most 20 | 5.885 | ns | ss | 3.76 | 5.885 | met on the schematic |
| range_low at -40 and 125 C at 1.71 V (schematic) | at most 400 | 374.9 | MHz | ff temp=125 vdd=1.71 | 178 | 374.9 | met on the schematic |
| range_high at -40 and 125 C at 1.71 V (schematic) | at least 775 | 856.1 | MHz | ss temp=-40 vdd=1.71 | 856.1 | 1244 | met on the schematic |
| band_overlap at -40 and 125 C at 1.71 V (schematic) | at least 10 | 62.72 | % | ss temp=125 vdd=1.71 | 62.72 | 80.43 | met on the schematic |
| ring_start at -40 and 125 C at 1.71 V (schematic) | at most 20 | 7.021 | ns | ss temp=-40 vdd=1.71 | 3.612 | 7.021 | met on the schematic |
| bias currents within 2 % of final after the supply ramp (schematic) | at most 5 | 0.091549 | us | tt | 0.055296 | 0.091549 | met on the schematic |
| largest PFD input offset that nulls the pump's charge over the control window (schematic) | at most 100 | 38.12 | ps | ss | 26.6 | 38.12 | met on the schematic |
| the same with device mismatch, fixed seeds, no trim (schematic) | at most 100 | 52.01 | ps | tt sample 9 | 24.98 | 52.01 | met on the schematic |
| largest error of the eight phase intervals, share of the period at 775 MHz (schematic) | at most 2 | 0.06001 | % | tt | 0.03115 | 0.06001 | met on the schematic |
| the same with device mismatch, fixed seeds, before trim (schematic) | at most 2 | 1.061 | % | tt sample 10 | 0.3248 | 1.061 | met on the schematic |
| integrated random jitter 10 kHz to 25 MHz, an estimate from the ISF and .noise | at most 15 |  | ps |  |  |  | not measured |
| random jitter stretch row, an estimate from the ISF and .noise | at most 12 |  | ps |  |  |  | not measured (stretch) |
| failed cocotb tests, the unreachable target and the reset test among them | at most 0 | 0 | tests | tt | 0 | 0 | met |
| cocotb tests run | at least 6 | 79 | tests | tt | 79 | 79 | met |
| flow_setup_slow | at least 0 |  | ns |  |  |  | not measured |
| flow_hold_slow | at least 0 |  | ns |  |  |  | not measured |
| flow_setup_fast | at least 0 |  | ns |  |  |  | not measured |
| flow_hold_fast | at least 0 |  | ns |  |  |  | not measured |
| flow_route | at most 0 |  | violations |  |  |  | not measured |
| flow_antenna | at most 0 |  | violations |  |  |  | not measured |
| logic power at 50 MHz from the routed netlist | at most 0.5 |  | mW |  |  |  | not measured |
