# Benches: the time line hid a failed bench's reason

## What was seen
After 46de63a every bench printed its wall time and CPU-minutes from a `finally` block. On the
planted filter slip, `make model-check` showed "model_check bench time: ..." for each corner instead
of the reason (helper run of this issue on a patched copy): signoff shows only the last stderr line of
a failed command, and the time line now came after the reason.

## Cause
The `finally` of `kettle.sim.bench` (and of the flow bench's main) ran after the handler had printed
the reason and called `sys.exit(1)`.

## Fix
The time line is printed before the reason in the handler, and after `main()` on success; an
unexpected exception prints it and is raised again. The logic bench does the same. On the patched copy
`make model-check` shows the margin and bandwidth reasons again, and the fault's `says` matches them
(whole runs of 35138a9, f30af66 and bfd7d0b: faults 3 of 3).
