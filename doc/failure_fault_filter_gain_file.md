# Failure: the planted loop-filter fault stopped at the gain file

The planted fault `filter_c1_units` patches the loop filter's C1 and must move the phase margin on the `blocks`
bench. In the clean-clone `.ci/run` rehearsal it failed to do so. The blocks bench refused the corner's gain file
because its recorded digest of `xschem/loop_filter.sch` no longer matched, so the bench exited before any figure and
signoff judged the fault not caught.

## Cause
The blocks bench already measures the loop filter again and accepts a parameter file whose only changed source is
the filter. The gain file, added later, was read with the plain refusal. The gain bench holds `vctrl` from a source,
so the filter does not enter its figures.

## Fix
`fit.committed_gains` takes the same list of refitted sources, and the blocks bench passes the loop filter for both
files. A unit test checks that the filter alone may change and that any other cell is still refused. With the fix,
the patched blocks runs read a phase margin of 24.9, 21.6 and 21.7 degrees at tt, slow and fast (schematic, from a
`signoff run --only faults` on a fresh clone).
