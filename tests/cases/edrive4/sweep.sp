sweep: E[3:0] for the two steps of sweep_marks.json (VDDH 3.0 V)
* Each edge has a corner at 10% (0.3 V) and 90% (2.7 V) of VDDH, so a crossing falls on a sample.
* Step 0 (spacing 0 ns): E2 reaches 90% 60 ns after SEL moves at 500 ns.
* Step 1 (spacing 30 ns): E3 rises to 0.5 V and is released at 2549 ns, E0 rises through 10% at 2546 ns
* (one overlap, 2546 to 2550 ns) and reaches 90% 70 ns after the last change at 2530 ns.
VSEL0 sel0 0 pwl(0 1.8 499.5n 1.8 500.5n 0 2529.5n 0 2530.5n 1.8)
VSEL1 sel1 0 0
VSEL2 sel2 0 pwl(0 0 499.5n 0 500.5n 1.8 2499.5n 1.8 2500.5n 0)
VSEL3 sel3 0 pwl(0 0 2499.5n 0 2500.5n 1.8 2529.5n 1.8 2530.5n 0)
VE0 e0 0 pwl(0 3 510n 3 512n 0.3 513n 0 2545n 0 2546n 0.3 2600n 2.7 2601n 3)
VE1 e1 0 0
VE2 e2 0 pwl(0 0 519n 0 520n 0.3 560n 2.7 561n 3 2510n 3 2512n 0.3 2513n 0)
VE3 e3 0 pwl(0 0 2520n 0 2521n 0.3 2525n 0.5 2549n 0.5 2550n 0.3 2551n 0)
.control
tran 1n 4u 0 10n
write sweep.raw v(sel0) v(sel1) v(sel2) v(sel3) v(e0) v(e1) v(e2) v(e3)
.endc
.end
