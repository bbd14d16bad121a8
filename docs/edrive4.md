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
