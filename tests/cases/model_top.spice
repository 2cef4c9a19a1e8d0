* test top
.include model_top_given.spice
.include model_top_other.spice

.subckt model_top A B VSS
xgiven A B VSS given
xother B VSS other
.ends model_top
