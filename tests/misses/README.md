# Listed misses

A test case of the project that fails stays in the suite, marked as an expected failure
that names this list, and is listed here with its reason; it does not fail CI.

| test | what it shows | since |
|---|---|---|
| (none yet) | | |
