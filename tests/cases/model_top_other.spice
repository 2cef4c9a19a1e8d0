* other cell
.subckt other A VSS
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/other.vvp"]
r1 A VSS 1k
.ends other
