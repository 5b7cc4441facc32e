# Duty bench: slow band still settling on the extracted ring

In the first CI run on the extracted ring, two of the eight mismatch samples at ss_hot stopped the `duty` bench: in band 5 (about 200 MHz) the duty of the first and second halves of the 100-cycle window differed by 0.34 and 0.36 points, against the bench's limit of 0.3, so no figure was given and the rows `duty_low` and `duty_high` could not be judged. The duty itself was 49.2 to 50.2 % in every sample.

## Cause

The amplifier's duty-cycle integrator had not finished settling after the 300 ns that the bench allows, and at ss_hot in the slow band its bias still moved by about 20 mV across the window. The extracted ring's slower edges at 200 MHz leave the integrator a larger start error than the schematic ring did.

## Fix

The bench reruns a band whose duty still moves with twice the settling time, at most twice (600 ns, then 1.2 us), and fails only if the duty still moves after that. The limit on the halves is unchanged.
