# Logic bench: first runs stopped before the cases

## Cause
- The cocotb runner hands the simulator its own interpreter's `sys.path` as PYTHONPATH and drops
  the PYTHONPATH given in its environment, so the case module and the model were not found.
- The plant loop read the logic's outputs at time zero, before reset had reached the flops, and
  could not turn an unknown band into a number.

## Fix
`benches/logic.py` puts the project root and `tests/logic` on its own `sys.path` before starting
the runner. The cases drive reset low and wait 1 ns before the plant loop starts, so every output
is already known when the first reference period is computed, which is also what the reset test
requires of the logic.
