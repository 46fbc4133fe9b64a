* Stand-in header for tests/mutex2_bench.test, the supply alone
.param vdd=1.2
