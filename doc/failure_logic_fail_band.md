# Band shown after a failed search

## Failing case
In the first logic-bench run with every band below 3.2 GHz (`none_low` on the fast tuning table, stand-in plant),
BAND read 1 after `cal_fail`, although band 0 had been counted nearer to 4,096 and kept.

## Cause
The fine step drives `band` to c + 1 while it counts that band. On a miss the sequencer went to FAIL without driving
`band` back, so the output and BAND kept c + 1 while the loop sat on the preset.

## Fix
FAIL drives `band` from the kept band on every cycle. The `none_low` case now reads band 0 at every corner.
