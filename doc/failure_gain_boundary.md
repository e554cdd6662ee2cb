# GAIN's aim on a code boundary at fast

**Failure.** Once the block fits ran in the benches' own run, the fast corner's loop ran at n = 7 and the clean-clone
rehearsal of commit 9318bf2 missed two rows that had been met: `lock_transistor_sign` read 0 at fast and
`model_agreement` 40.7% at fast (schematic, ten transistor cycles). The settling run's lock error at fast rose from
5.03 to 6.39 ps.

**Cause.** GAIN picks the pulse code that brings n times the preset band's chord over the ladder taps nearest its
aim, 8 x 57 MHz/V. The fits measure that chord on the tank with its real loads at 59.28, 57.22 and 60.80 MHz/V at
tt, slow and fast. The boundary between n = 7 and n = 8 lies at 456 / 7.5 = 60.80 MHz/V, so fast sat on it, and the
fits picked n = 7 where the committed files, on the `osc` bench's table (60.10 MHz/V), had given n = 8. The logic
itself counts about 186.8 against its threshold of 186 there, so on silicon either code could come out. At n = 7 the
ten transistor cycles at fast corrected the +14.8 ps step but overshot to -5.8 ps, and `vctrl` ended 0.58 mV low,
because the deck's own oscillator drift at fast (-14.4 MHz/us) is then larger than the weaker loop's correction.

**Fix.** The aim is now 8 x 58.9 MHz/V (`GAIN_PRODUCT` 2895, `KVCO_NOMINAL` in `benches/deck.py`). The n = 7 | 8
boundary moves to 62.8 MHz/V and the n = 8 | 9 boundary to 55.4 MHz/V, so every corner's chord over 0.6 to 1.2 V
lies more than 3% from a boundary and the block fits pick n = 8 at all three. The logic bench passes with the new constant (0 failures,
`signoff sim signoff/hydrel.toml logic`). The loop still has to work at both codes near a boundary. The crossings
put other chords elsewhere, and the transistor deck's start-up drift at fast is what made n = 7 fail here, which
stays open with the deck's start (`doc/failure_oscillator_startup_drift.md`).
