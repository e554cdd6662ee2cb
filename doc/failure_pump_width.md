# Pump: pulse shorter than its quarter-period count

## Failing case
In the schematic pump bench at tt the pulse was 1.199 ns at tpul = 3 and 0.714 ns at tpul = 0, where 1.250 ns and 0.781 ns were intended.

## Cause
The start flip-flop drove all four inputs of the dummy start multiplexer and the D inputs of three more flip-flops, while each stop flip-flop drove one multiplexer input and at most one flip-flop. The start edge was about 50 ps later than the stop edge of the same clock phase.

## Fix
A separate start flip-flop (S8) now drives a single multiplexer input, and the start-path multiplexers have fixed selects, so the start and stop paths pass through the same cells with the same loads. The widths are then 0.785, 1.269 and 1.873 ns at tpul = 0, 3 and 7 (schematic, pump bench at tt).
