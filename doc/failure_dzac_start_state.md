# dzac start state

## Failing case
In the closed transistor loop at slow, `en` rose 0.6 ns after `dzac_en` came on, with `com_q` already low and no
`passed` pulse, and stayed high for five cycles. The helper then pulled the loop towards the PFD's zero, 1.5 ns from
the sampler's lock point, and left a 72 ps error at cycles 31 to 40.

## Cause
The flip-flop that catches a `passed` pulse (a dfstp_1 with its data tied low) is cleared only by a clock edge. In
the loop deck no reference edge comes before the loop closes, so it kept the state the operating point gave it,
which was set. `dzac_en` reset the seven history flip-flops but not this one.

## Fix
The catch flip-flop is now a dfbbp_1 whose reset is `dzac_en`, so it is clear whenever the controller is disabled
and any power-up state is gone before `en` can see it. The `dzac` bench at tt is unchanged (`en` rises 225 ps after
`com_q`, clears after exactly four clean cycles, restarts on `passed`).
