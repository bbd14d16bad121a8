# Listed misses

A test case of the project that fails stays in the suite, marked as an expected failure
that names this list, and is listed here with its reason; it does not fail CI.

| test | what it shows | since |
|---|---|---|
| `tests/test_powerup.py::test_a_10_ms_vddh_ramp_at_85_c_arms_the_detector` | with VDDH ramping over 10 ms (the specification's ramps take 10 us) at 85 C, the VDDL-absent detector of ls18to33 powers up unarmed (ABS at 2% of VDDH at the end of the hold, tt, on the schematic): the coupling current of MDC, 3 to 4 pA at that slope, loses to the sense devices' leakage. Ramps of 1 ms hold at all five corners at 85 C after extraction. The cell then rests on its latch's own balance, as before the detector (note "Power-up of ls18to33", section 3) | 2026-12-20 |
| `tests/test_edrive4_power.py::test_a_10_ms_vddh_ramp_at_85_c_holds_every_electrode_low_under_mismatch` | with VDDH ramping over 10 ms while VDDL is absent (sf, 85 C, 1.8 V / 3.3 V, 40 mismatch samples, on the schematic), the electrode drive lets an electrode follow VDDH to 25.75 % of its final level (sample 4) before RST takes hold; 19 of the 40 samples pass 10 % and 3 overlap. Until VDDH reaches about 0.85 V the detector's pull-up stack barely conducts, so A and RST stay low while a latch powers up high by mismatch, and the channels' coupled detectors do not arm on so slow a ramp. Without mismatch the same ramp holds every electrode at 0.61 %, and the specification's 10 us ramps hold them at 0.67 % or less at all 40 points (note "Electrode drive edrive4", section 9, runs S1 and E3) | 2026-12-21 |
