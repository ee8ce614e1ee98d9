* inner
.model m d_cosim simulation="ivlng" sim_args=["$ROOT/logic.vvp"]
