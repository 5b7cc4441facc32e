# Ring layout: gates near a diffusion resistor extracted as standard-threshold

The first drawing left 2.4 um between each degeneration resistor (`res_generic_nd`) and the diffusion of the integral device beside it. The layout and Magic's own hierarchical extraction were correct, but LVS on the flattened GDS reported five extra `pfet_01v8` devices and split the first finger of every `MIk` into a 0.325 um `pfet_01v8` and a 0.375 um `pfet_01v8_lvt` gate.

## Cause

Magic's GDS input rules for the kit grow every diffusion-resistor marker by 3 um and read any diffusion under poly inside that area as a plain `pfet`, whatever its threshold implant. The rule exists to catch resistor markers drawn over transistors by accident. It only acts when the resistor and the gate are in one cell, which is the case for the flattened GDS that LVS and extraction read.

## Fix

The resistor and the integral device were moved 1.1 um further apart, so the resistor's marker is at least 3.4 um from every diffusion under a gate. The layout script keeps that clearance and says why beside the resistor.

The same margin was later measured for every resistor on the GDS that `make layout` writes. Each stage's proportional resistor (`RPk`) was 3.165 um from the diffusion of its proportional device (`MPk`). That is outside Magic's 3 um, so LVS still matched, but it is inside the margin. The resistor was moved 0.25 um further out, and every resistor's marker is now at least 3.415 um from every diffusion under a gate.
