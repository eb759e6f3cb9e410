* included file with a library path of its own
.model control d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so"
