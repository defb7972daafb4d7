# Icarus rejected parts of the SystemVerilog

Icarus Verilog 13.0 stopped on `inside` set membership in haytap_ctrl ("sorry: inside expressions not supported yet") and on an `automatic` variable declared inside an `always` block of the column testbench. It also requires an explicit cast where a ternary of enum values is assigned to an enum variable.

The controller now uses plain comparisons (the row states are the enum values from AUTO_ZERO on, so `state >= AUTO_ZERO` marks a row) and an if/else for the next state, and the testbench declares the variable at module level. Yosys with read_slang accepts both forms.
