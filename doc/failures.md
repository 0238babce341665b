# Design failures

## Integrator 1

**Bootstrap pull-down overstressed at turn-off.** At slow_cold the cascode device of the bootstrapped switch's gate pull-down saw 2.11 V from drain to source for about 0.1 ns as the switch opened. The gate was being discharged through the cascode while the bootstrap capacitor still held it above VDD. The bottom plate is now grounded by a wider device and the lower pull-down device is weak (0.42/0.5 um), so the capacitor brings the gate down to about VDD before the cascode conducts. The peak is now 1.60 V at 1.6 V and 1.80 V at 2.0 V.
