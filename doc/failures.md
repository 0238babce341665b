# Design failures

## Bias

- The start-up pull-up drew 0.5 uA at typical and 1.0 uA at fast_cold for as long as the chip was powered. Its gate was tied to VSS, so the long PMOS was always fully on. Its gate now sits on the core's NMOS gate node, which turns it nearly off once the reference runs (37 nA at typical, 0.12 uA at fast_cold).

## OTA2

- The output common mode settled 70 mV below VCM at typical. The switched-capacitor CMFB has no gain of its own, so the output moves by the current mismatch between the second-stage NMOS driver and the PMOS load divided by the load's transconductance. The driver was narrowed to match the load at typical, and the whole load is now under CMFB control, which halves the remaining error at the corners.
- At ff, 125 C and 1.6 V (a crossing outside the signoff corners) the input pair had no saturation margin left: its low source-gate voltage put its source only 0.25 V above the first-stage outputs. The first-stage loads and the second-stage drivers are now nfet_01v8_lvt, which lowers the first-stage outputs by about 0.1 V, and the pair keeps at least 0.11 V of margin at every corner and crossing run.
- The reset switches never closed properly. RST is high from power-up, and a gate booster only charges its capacitor while its input is low, so the boosted gate of the reset switches stayed near VDD and the outputs sat 100 mV below VCM in reset at slow_cold. The reset booster is now clocked by RST and P2 together, so the switches close, boosted, in every P2 of the reset.
- With mismatch (two fixed-seed samples at typical) V2 left reset as far as 97 mV from zero. The OTA offset, with both inputs tied to VCMI, drove tens of uA of differential current through the output reset switches, and CF2 kept their voltage drop. RST now also shorts the first-stage outputs, which removes the differential drive, and the residue fell to 29 mV, most of it the offset itself.

## Integrator 2

- V2 grew by only 0.94 of each V1 step, and the virtual grounds sat at 0.07 V instead of VCMI. In P2 the CS2 bottom plates were shorted to each other rather than to VCM, so nothing set the common mode of the virtual grounds, and the charge kicked in when the sampling switches open pulled it down every period. The bottom plates now go to VCM in P2, and RST ties the virtual grounds to VCMI.
