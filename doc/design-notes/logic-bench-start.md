# Logic bench: first runs stopped before the cases

## Cause
- The cocotb runner hands the simulator its own interpreter's `sys.path` as PYTHONPATH and drops
  the PYTHONPATH given in its environment, so the case module and the model were not found.
- The plant loop read the logic's outputs at time zero, before reset had reached the flops, and
  could not turn an unknown band into a number.
- The first run of the retry case locked on band 8 instead of failing on the band four steps away.
  Its register writes came on the first clk edges after rst_n rose, while the reset synchroniser
  still held the logic, and were ignored as they should be; only the later write of manual mode
  took effect, on the reset value of the manual band.

## Fix
`benches/logic.py` puts the project root and `tests/logic` on its own `sys.path` before starting
the runner. The cases drive reset low and wait 1 ns before the plant loop starts, so every output
is already known when the first reference period is computed, which is also what the reset test
requires of the logic. Cases that write registers right after reset first wait 200 ns.
