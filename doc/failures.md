# Design failures

## Bias

- The start-up pull-up drew 0.5 uA at typical and 1.0 uA at fast_cold for as long as the chip was powered. Its gate was tied to VSS, so the long PMOS was always fully on. Its gate now sits on the core's NMOS gate node, which turns it nearly off once the reference runs (37 nA at typical, 0.12 uA at fast_cold).
