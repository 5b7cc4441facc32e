# noise: ring stage devices weighted by the wrong node

The noise budget takes the ring's stage noise from `.noise` with every ring node held at about 20 points of one cycle, and weights each device's noise current by the impulse sensitivity of the node it feeds. The first estimate weighted every device that touches `s1` by the sensitivity of `s1` alone. It read -105.8 dBc/Hz at 1 MHz for the stages of the free-running ring at tt (model bench at tt outside CI, extracted ring).

## Cause

Each stage's PMOS sits between `s1` and the shared virtual supply `vvirt`. Its noise current leaves `vvirt` as it enters `s1`, so its timing effect is the difference of the two nodes' sensitivities, not that of `s1`. Counting it through `s1` alone added the share of `vvirt` for a current that only circulates between the two nodes. The netlist reader also took the stage PMOS whose gate, not channel, connects to `s1` as one that joins `s1` to `vvirt`.

## Repair

The kicked run puts 4 kicks into `vvirt` beside the 24 into `s1`, and a device whose channel joins `s1` to `vvirt` is weighted by the difference of the two sensitivities. The netlist reader takes only the drain and source of each device. The stages now read -111.9 dBc/Hz at 1 MHz, and the whole free-running ring -107.9 dBc/Hz with the starving devices, in the same local run. 40 held points a cycle in place of 20 moved the stages' part by 0.6 dB.
