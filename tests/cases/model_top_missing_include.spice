* test top whose include is missing
.include model_top_nowhere.spice

.subckt model_top_missing_include A VSS
r1 A VSS 1k
.ends model_top_missing_include
