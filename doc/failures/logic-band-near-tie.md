# logic: heated part locked past the ring table on a near tie

The ss_hot part calibrated at -40 C (which is ss_cold) kept high band 0 at N = 11 and, heated to ss_hot in lock, held 550 MHz at `vci` = 1.297 V (`model` bench at ss_hot, CI run of commit 57ea2f5). That lies past the ring table's last point at 1.26 V, where the model extrapolates the ring, and past the integral pump's range, which ends near 1.28 V.

## Cause

At -40 C the 550 MHz target lies almost exactly in the middle of high bands 0 and 1 (1.256 above and 1.259 below at VDD/2), so one count decided the band. A heated ring runs about 1.44 times faster at the same `vci`, and the loop raises `vci` to hold the target. The faster band locks above VDD/2 when cold and so runs out of the span first. The slower band locks below VDD/2 when cold and ends near the middle of the span when heated.

## Fix

The band search gives a near tie to the slower code, with the threshold registered so that the compare adds no multiplier to the count's path (a first version missed setup by 0.51 ns in `clk_ref` at the slow corner; the registered one gives 0.75 ns in `clk_ref` and 0.127 ns worst, in `fb`). A code below the target is kept unless the code above is nearer in ratio by more than 26/25, and only while the code below lies inside the band tolerance. The margin covers a count's rounding on both codes at N = 11 (55 and 34 counts against a target of 44 give 1.035). The rule needs no knowledge of temperature.

The model bench now stops when a heated lock point leaves the table's span, and prints `heated_vci_margin_v`. It also runs the still heated case at N = 11 on the other code beside the target, with the same pump codes, and prints both lock points.
