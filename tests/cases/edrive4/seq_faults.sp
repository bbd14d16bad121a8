seq_faults: E[3:0] for seq_marks.json with two overlapping hand-overs, a late arrival and a glitch (VDDH 3.0 V)
* Each edge has a corner at 10% (0.3 V) and 90% (2.7 V) of VDDH, so a crossing falls on a sample.
* At 1000 ns E1 rises through 10% at 1005 ns, before E0 falls through it at 1012 ns (4-mass overlap, dead -7 ns).
* At 2000 ns E2 reaches 90% at 2520 ns, past the window (missed slot, arrival 520 ns).
* At the mode change at 3000 ns E3 rises at 3008 ns, before E2 falls at 3012 ns (1-mass overlap, dead -4 ns).
* At 4301 to 4303 ns E0 glitches above 10% while E3 is high (1-mass overlap, missed slot).
VSEL0 sel0 0 pwl(0 1.8 999.5n 1.8 1000.5n 0)
VSEL1 sel1 0 pwl(0 0 999.5n 0 1000.5n 1.8 1999.5n 1.8 2000.5n 0)
VSEL2 sel2 0 pwl(0 0 1999.5n 0 2000.5n 1.8 2999.5n 1.8 3000.5n 0)
VSEL3 sel3 0 pwl(0 0 2999.5n 0 3000.5n 1.8)
VE0 e0 0 pwl(0 3 1010n 3 1012n 0.3 1013n 0 4300n 0 4301n 0.3 4302n 0.6 4303n 0.3 4304n 0)
VE1 e1 0 pwl(0 0 1004n 0 1005n 0.3 1050n 2.7 1051n 3 2010n 3 2012n 0.3 2013n 0)
VE2 e2 0 pwl(0 0 2016n 0 2017n 0.3 2520n 2.7 2521n 3 3010n 3 3012n 0.3 3013n 0)
VE3 e3 0 pwl(0 0 3007n 0 3008n 0.3 3080n 2.7 3081n 3)
.control
tran 1n 5u 0 10n
write seq.raw v(sel0) v(sel1) v(sel2) v(sel3) v(e0) v(e1) v(e2) v(e3)
.endc
.end
