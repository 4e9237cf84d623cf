stress test deck
* ------------------------------------------------------------------------------
* stress_run.sp  top level of the tests/test_stress.py cases
* ------------------------------------------------------------------------------
Xdut vdd 0 in out chip
V1 vdd 0 1.8
.end
