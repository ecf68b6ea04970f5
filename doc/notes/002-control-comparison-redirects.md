# Start-up time read wrong in a control block

A start-up time of 6.7 us came out of an early bias bench. In an ngspice
`.control` line, `>` and `>=` redirect output and do not compare, so the 1%
band test silently wrote a file. The fix was `gt` and `ge`. The sign-off
benches now leave every comparison to benches/measure.py, which has tests.
