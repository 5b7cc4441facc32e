# loop: supply TIE through the controls' capacitance to ground

The model took the supply into the filter only through the VDD/2 reset level, as if C1 and the held C2 tied both controls wholly to VDD. Both controls also have capacitance to ground, so while they float they move against VDD by a share of every supply change. The route and the junctions alone were estimated at 5 to 9 % of a change on `vcp`. The deck below does not split the share by device, and the rest is most likely the ring's proportional gates, whose channels sit partly on `vvirt`, which its 5 pF decoupling capacitor holds to ground.

## What was seen

The held deck (`held_transfer` in `benchlib/blocks.py`: bias, pumps idle at `ip` 40 and `ii` 30, the filter with C2A held and C2B in reset, the extracted ring at the lock point of N = 16, AC on the supply) reads the drop of `vcp` against VDD at 10 MHz as 0.123 at ss_cold. Run alone at the other corners' lock points from the last CI run, it read 0.191 at tt, 0.215 at ss_hot and 0.186 at ff_cold. `vci` drops 0.006 at ss_cold and 0.014 to 0.027 at the other corners, which on 45 pF of C1 is 0.27 to 1.2 pF to ground.

The model without these shares, rerun on the parameters of the lock bench at ss_cold (`signoff sim signoff/pll.toml lock --corner ss_cold`, extracted ring, other blocks schematic), gave a supply TIE of 53.3 ps at N = 16 over reference cycles 6 to 16 after release, where the whole transistor loop under the same sine gave 80.9 ps. That is 34 % low, past the 20 % of the `supply_agreement` row.

## Fix

The filter model carries each control's capacitance to ground (`c_vcp_ground`, `c_vci_ground`), fitted at each corner to the held deck's drop at 10 MHz, and moves the floating controls against VDD by it (`model/README.md`). With it, the same comparison gave 74.1 ps in the model against 80.9 ps on transistors (8.5 %). The `vcp` share alone gave 66.5 ps and the `vci` share alone 57.2 ps.

## Outcome

The model bench at ss_cold (`signoff sim signoff/pll.toml model --corner ss_cold`) now reads a supply TIE of 102.8 ps at N = 11 in high band 0, against 77.7 ps in the last CI run. The `supply_tie` row (150 ps) is met, and the stretch row (100 ps) is missed by 2.8 ps. The model bench at tt, ss_hot and ff_cold was not run on this version, and their larger shares will raise their supply TIE too.
