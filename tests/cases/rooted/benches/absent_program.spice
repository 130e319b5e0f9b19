* View whose program is missing
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/spice/absent.vvp"]
