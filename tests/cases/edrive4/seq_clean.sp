seq_clean: E[3:0] as the replay of seq_marks.json gives them with every hand-over clean (VDDH 3.0 V)
* Each edge has a corner at 10% (0.3 V) and 90% (2.7 V) of VDDH, so a crossing falls on a sample.
* Hand-overs at 1000, 2000 and 3000 ns: dead times 8, 5 and 13 ns, arrivals 50, 120 and 80 ns.
VSEL0 sel0 0 pwl(0 1.8 999.5n 1.8 1000.5n 0)
VSEL1 sel1 0 pwl(0 0 999.5n 0 1000.5n 1.8 1999.5n 1.8 2000.5n 0)
VSEL2 sel2 0 pwl(0 0 1999.5n 0 2000.5n 1.8 2999.5n 1.8 3000.5n 0)
VSEL3 sel3 0 pwl(0 0 2999.5n 0 3000.5n 1.8)
VE0 e0 0 pwl(0 3 1010n 3 1012n 0.3 1013n 0)
VE1 e1 0 pwl(0 0 1019n 0 1020n 0.3 1050n 2.7 1051n 3 2010n 3 2012n 0.3 2013n 0)
VE2 e2 0 pwl(0 0 2016n 0 2017n 0.3 2120n 2.7 2121n 3 3010n 3 3012n 0.3 3013n 0)
VE3 e3 0 pwl(0 0 3024n 0 3025n 0.3 3080n 2.7 3081n 3)
.control
tran 1n 5u 0 10n
write seq.raw v(sel0) v(sel1) v(sel2) v(sel3) v(e0) v(e1) v(e2) v(e3)
write no_e3.raw v(sel0) v(sel1) v(sel2) v(sel3) v(e0) v(e1) v(e2)
.endc
.end
