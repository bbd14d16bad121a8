# Listed misses

A test case of the project that fails stays in the suite, marked as an expected failure
that names this list, and is listed here with its reason; it does not fail CI.

| test | what it shows | since |
|---|---|---|
| `tests/test_powerup.py::test_a_10_ms_vddh_ramp_at_85_c_arms_the_detector` | with VDDH ramping over 10 ms (the specification's ramps take 10 us) at 85 C, the VDDL-absent detector of ls18to33 powers up unarmed (ABS at 2% of VDDH at the end of the hold, tt, on the schematic): the coupling current of MDC, 3 to 4 pA at that slope, loses to the sense devices' leakage. Ramps of 1 ms hold at all five corners at 85 C after extraction. The cell then rests on its latch's own balance, as before the detector (note "Power-up of ls18to33", section 4) | 2026-12-20 |
