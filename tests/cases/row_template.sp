row template
.param trim=32
.param vcp_start=0.79
.param pd_drop=0.38
.include $ROOT/benches/pixel.spice
.model logic_icarus d_cosim simulation="ivlng" sim_args=["column_logic.vvp"] delay=300p
.end
