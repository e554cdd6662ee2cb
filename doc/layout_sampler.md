# Sampler layout

The sampler is drawn by `layout/sampler.tcl` as a single row 32 µm long. From left to right it holds the slices of `i_p` and `i_n`, the local clock driver, and the slices of `q_p` and `q_n`. A slice is drawn once and placed four times in the same orientation. In it the input dummy, the sample switch and the hold dummy stand side by side inside a ring of substrate ties. The 4.4 × 4.4 µm hold capacitor sits below them, with its bottom plate on metal3 tied to the ring's rail. The input leaves downward on metal2 beside the capacitor, and the held node climbs a via stack to metal4 and comes down onto the capacitor's top plate, so every input and every held output is wired the same way and every capacitor has the same shape, orientation and neighbours within its slice.

The driver fills a 6 µm gap in the middle of the row. Its NMOS devices sit inside the tie ring and its PMOS devices in an N-well below, with the well's tie as the `vdd` rail. `track` and `dummy` each rise from the driver on a stem at the centre to a two-level H tree on metal3. Level 1 runs from the centre to the midpoints of the two pairs, and level 2 runs from each midpoint to the pair's two gates. Every switch gate therefore sits behind the same 9.5 µm, 0.9 µm and 3.25 µm of tree and the same drop, and the I and Q sampling instants see equal wire. Each tree line runs on past its last tap to the ends of the slices it serves, alike at both ends, so that every slice lies under the same clock metal. The dummy tree's levels sit 3 µm above the track tree's, because `dummy` moves against `track` and their coupling slows the sampling edge. The dummy tree's level 2 reaches 4 µm past the row's left end, which makes the cell 36.5 × 20.4 µm (744.6 µm² by the sign-off's area figure).

Two details keep the pairs matched. Each slice carries a `vss` shield of metal1 to metal4 on its right edge, and the same shield stands left of the first slice and on the driver's right edge, so the slices beside the driver see the same surroundings as those at the ends of the row. We join the two dummies of a slice on metal3 above the slice, since a dummy wire across the diffusion strips couples the dummy clock into the held node and the input beyond what the dummies' own overlap cancels. In the extracted netlist (`signoff extract signoff/sampler.toml sampler`) the four held nodes see 0.097 to 0.098 fF from `track` and 0.186 to 0.194 fF from `dummy`, and the whole cell has 64.5 fF of wiring capacitance.

The schematic no longer carries its two estimated 10 fF wire loads on `track` and `dummy`: every bench and both loop runs now simulate the extracted sampler, which brings the real wiring.

## Bench figures at tt

| Figure | Schematic | Extracted |
|---|---|---|
| `clk_delay_ps` | 31.86 | 41.69 |
| `kickback_mv` | 15.00 | 13.11 |
| `offset_mv` | 0.000 | 0.005 |
| `pedestal_mv` | -2.12 | 0.68 |
| `slope_mv_ps` | -4.456 | -4.414 |

Both columns come from `signoff sim signoff/hydrel.toml sampler --corner tt`, the schematic one with `--schematic`,
on the schematic without its wire loads, with the pump schematic in both. The bench loads the held outputs with
capacitors for the comparators' inputs and their wire, and drives the I pair into the pump. The clock delay grows
by 10 ps with the tree's wiring, about 14 fF on `track`, of which 3.9 fF couples to `dummy`.

## Clock delay at the corners

| Corner | `clk_delay_ps` | Limit |
|---|---|---|
| tt | 42.04 | 60 |
| slow | 50.54 | 60 |
| fast | 26.48 | 60 |

These are from `signoff run` of the sampler's own configuration, with DRC clean in KLayout and Magic and LVS
matching, in the clean-clone rehearsal of commit 559c7ad. The drawing and the schematic are the same in this tree;
only the pump beside it in the bench is now drawn too.

## Feedthrough in hold

Each sample switch's two metal1 strips run side by side along its 5 µm finger, and the extracted netlist has
0.87 fF from `i_p` to `si_p` (and alike on the other three), which the schematic's device model does not have.
Through it the 1.6 GHz input reaches the held node while the switch is off. In the balance bench's tt deck cut to
`vctrl` = 0.9 V (extracted sampler and pump), the differential held sample moved over about 10 mV peak to peak
during the hold, against 0.3 mV with the sampler's schematic. Since the loop locks I's zero crossing to the
sampling instant, the pump's pulse, about two I periods long, averages most of it out, but a held sample read at one
instant carries it. With 0.87 fF added to the same deck from each input to the opposite held node, the held sample
moved over 0.8 mV peak to peak instead of 10.6 mV, and the pump's net current at zero input changed by 0.01 uA. An
always-off switch from each input to the opposite held node would draw that; it is not drawn yet.
