* test top with a mixed include
.include model_top_both.spice

.subckt model_top_mixed A VSS
xgiven A VSS VSS given
.ends model_top_mixed
