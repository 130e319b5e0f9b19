* View that names the root
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/spice/logic.vvp"]
