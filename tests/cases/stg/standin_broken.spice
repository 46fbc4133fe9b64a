* Stand-in STG for tests/stg_bench.test, with a device of a model that no library defines
.subckt STG RIN AOUT ENR RESET_B AIN ROUT EN VDD VSS
Xn1 AIN RIN VSS VSS missing_model w=1u l=0.13u
.ends
