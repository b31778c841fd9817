# Scheduled model events collapsed in Icarus Verilog

The first SystemVerilog model scheduled each future instant (a DRAM strobe crossing, a sampling edge) in a fork...join_none inside an automatic task. Every read burst came back with two decisions instead of eighteen, and 509 of 1024 bits were wrong. In Icarus Verilog 13 the forked threads share the task's automatic variables, so when two calls are pending the earlier thread waits until the later call's instant, and a variable declared inside the fork block behaves the same. The model now posts each instant to model_events, which polls on a 1 ps grid and passes the exact instant to the handler. With the same codes the harness then read 1024 bits with no error.
