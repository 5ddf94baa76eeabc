# Design failures

Each entry is a failure met while designing, with its cause and the fix. Attempts at a missed limit are recorded here too.

## Bias

**Settling read 1000 ns at typical and at ss, -40 °C.** The undamped trapezoidal rule let a zero-volt sense source carry a false capacitive current until the next breakpoint, while every node had settled, and the default 100 ns maximum step made it worse. The bias bench now uses `xmu=0.45` (still trapezoidal) and a 2 ns maximum step.

**Settling picked up the turn-off edge.** The bench's search for the last exit from the settling band had no window, so it found the edge when `en` falls at 4 µs. The search now stops at 3.95 µs.

## Output buffer

**First cut too slow at the slow corner.** Single-finger devices with a 24u/12u output stage gave an 82 ps rise at the slow corner and 0.567 mW at typical, and widening alone reached 0.60 mW. Shared-drain fingers at 28u/12u give 73 ps and 0.538 mW.
