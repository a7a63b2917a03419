# Synthesis check: a latch in always_comb passed as no latch

## Cause
The first `rtl-synth` target looked for latch cells after `synth`. A test module with an
incomplete `always_comb` (`if (a) q = b;`) went through with no latch and no error, and the
netlist came out with no cells at all. Yosys's SystemVerilog front end (read_slang) does not build a
latch from such a block. It feeds the output back through a multiplexer (`q = a ? b : q`), a
combinational loop, which the later passes broke and optimised away.

## Fix
The target now runs `check -assert` right after `synth`, which stops on the logic loop ("found
logic loop in module ks_logic"), before the search for latch cells. A latch written with
`always @*` is still caught by that search. The logic itself has no such block: `make rtl-synth`
passes on it with 129 flops and 6386 um2 at tt (commit 5e4d511 with this target).
