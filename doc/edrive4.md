# edrive4: the rules its build must keep (not built yet)

The four-channel electrode drive (`SEL[3:0]` one-hot on VDDL, `E[3:0]` on VDDH, each
into 1.2 pF) is not built yet; its specification is the locked
`signoff/edrive4.limits.toml`. This note holds the rules that its circuit and benches
must keep, beyond the plan's section 3.2 ("Electrode drive"), so that the build starts
from them. Nothing here has been simulated.

| rule | why | source |
|---|---|---|
| One grant at a time: the next channel is granted only after the previous grant is withdrawn, the slowest channel delay (5 ns, the central cell's tplh and tphl limit) has passed since it was withdrawn, and that channel's output is sensed low; only then does the dead time start | a channel that is granted but whose output has not yet risen is invisible to an interlock that senses outputs alone: SEL moving 1 -> 0 two ns after channel 1 was granted would launch channel 0 while E1 is still to rise, and both sit above 10% of VDDH for up to the fall time | second review of the plan, case 1 (an issue of this project) |
| The sequence bench adds closely spaced SEL changes, swept in spacing from 0 ns up to past the slowest channel delay, besides the replay from settled states | the replay changes SEL only from settled states, so every counted row passes even when the rule above is broken | as above |

The case stands as the pending row `unbuilt:edrive4:one_grant_at_a_time` until the block
and its bench are built.

## Power-up case (design review of the plan, round 1, finding 5)

VDDH ramps 0 to 3.0-3.6 V in 10 us while VDDL is absent (0 V), held for at least 1 ms, then
VDDL ramps in 10 us; and the other order. Every E[3:0] must stay below 10% of VDDH
throughout, and no two together above it; the VDDL-side interlock cannot act while VDDL is
absent, so the hold must come from the VDDH side. What the central cell shows for this
case (note "Power-up of ls18to33"):

| case | central cell with its VDDL-absent detector | what the electrode drive still needs |
|---|---|---|
| VDDH first, VDDL absent for 1 ms | OUT at most 0.90% of VDDH at 60 points, 1.04% over 240 mismatch samples, after extraction | four channels built on the cell hold at power-up; the block's own power-up bench (both orders, E[3:0] and the overlap count) confirms it for the block |
| VDDL falls to 0 V while a channel is high | OUT stays at VDDH for the whole 1 ms (the detector does not arm on a dropout) | a detector that also arms when VDDL falls, and a locked row for the dropout written before the block's work starts (architecture, section 3.2) |
| VDDH ramp of 10 ms at 85 C | the detector powers up unarmed (a listed miss in tests/misses) | the same, or a ramp rate stated as a condition of use |

Nothing in this section was simulated on the electrode drive, which is not built.
