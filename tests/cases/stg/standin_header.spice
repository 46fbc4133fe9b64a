* Stand-in header for tests/stg_bench.test, the supply alone
.param vdd=1.2
