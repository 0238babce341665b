# Design failures

## Integrator 1

**Bootstrap pull-down overstressed at turn-off.** At slow_cold the cascode device of the bootstrapped switch's gate pull-down saw 2.11 V from drain to source for about 0.1 ns as the switch opened. The gate was being discharged through the cascode while the bootstrap capacitor still held it above VDD. The bottom plate is now grounded by a wider device and the lower pull-down device is weak (0.42/0.5 um), so the capacitor brings the gate down to about VDD before the cascode conducts. The peak is now 1.60 V at 1.6 V and 1.80 V at 2.0 V.

**Common-mode feedback on the first stage is positive feedback.** A passive switched-capacitor CMFB moves its control node with the output common mode, and both stages of the Miller amplifier invert, so driving the first-stage loads or tail from it raises the output further. The CMFB drives part of the second-stage current sources instead, and the first stage holds its own common mode with a pair of poly resistors between its outputs and the load gates.

**Kit bias diode too deep in saturation for the mirrors.** Mirrors of PB run at the density of the W = 4, L = 2 diode, about 0.38 V of saturation voltage, which leaves no room for the tail at slow_cold or for the top of the output swing. The amplifier mirrors PB once into a local NMOS diode and makes its own PMOS bias from a wider diode with about 0.16 V of saturation voltage.

**Virtual grounds drifted to ground.** In the first settling run the virtual grounds sat at 0.01 V and the output common mode at 0.65 V. Reset shorted the virtual grounds to each other but never to VCMI, and with the sampling and DAC bottom plates shorted together in P2 and P4 nothing restored their common mode. Reset now ties both virtual grounds to VCMI, and the bottom plates go to VCM, which pulls the virtual-ground common mode back to VCMI every sample.

**Input pair apparently in triode at slow_hot.** The loop-gain bench held the virtual grounds at DC through 100 Gohm to VCMI. Junction leakage at 125 C pulled them to about 0.1 V, which put the input pair at the edge of triode in the operating point and halved the crossover. The bench now holds their common mode with a servo through 1 Gohm. In the transient the same nodes sit at 0.50 V.

**Slow tail at slow_hot.** With 2 um top-plate switches on CD, each DAC step at slow_hot carried a tail of about 0.08% of a step that decayed over about 0.5 us. After the input transfer, which is seven steps in one, the first window missed by 0.49%. The tail disappears when the P4 top-plate switches are 8 um wide, and it does not depend on the bottom-plate switches. The mechanism was not isolated further. The error at slow_hot is now 0.009%.

**Settling bench stepped over its own clock edges.** Phases made by behavioural sources alone carry no breakpoints, so the long run (10 ns largest step) skipped parts of the 1 ns edges and drifted by up to 30 mV. The edges now come from pulse sources, which the behavioural sources only mask and select.

**Reference run not accurate enough.** At reltol = 1e-4 the long run lost about 0.3 fC at the input transfer of a full-scale sample, a permanent 0.3 mV step that read as 0.23% settling error at typ. Both runs now use reltol = 1e-5 with steps of at most 0.5 ns and 2 ns, and the short run moved by less than 0.02 mV when tightened further.

**CMFB switches above their budget at slow_cold.** The on-resistance sweep gave 61 kohm for a 1 um lvt PMOS switch on VCM, against 50 kohm for the 200 fF switched capacitors in 100 ns. The PMOS switches of the CMFB are now 2 um wide, and 4 um in the output switch, for a worst case of 32 kohm.
