* Stand-in MUTEX2 for tests/mutex2_bench.test, with a device of a model that no library defines
.subckt MUTEX2 R1 R2 G1 G2 VDD VSS
Xn1 G1 R1 VSS VSS missing_model w=1u l=0.13u
.ends
