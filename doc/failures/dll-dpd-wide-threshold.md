# DLL detector wide flag missed at the slow corner

`dwide` is set by two NAND arbiters. Each races one flop's output, delayed by a loaded `buf_1`, against the other flop's output through an unloaded `buf_1`, and a `dfrtn_1` captures the result once a compare has both flops set.

The first attempt loaded the slow buffer with a 2 um by 2 um MIM capacitor (9.2 fF). The kit's `buf_1` gains about 8 ps/fF, so the threshold was near 70 ps at tt, and `dwide` stayed low for 68 ps of error. The capture flop was then clocked from `both_b_late`, which is the reset delay's output. After the reset delay was cut to one `buf_1` to shorten the both-on time, the capture came as the arbiters were still settling. A 1.15 um MIM capacitor with that capture left `dwide` low for 65 ps of error at ss_cold and 800 MHz.

The capture is now clocked through two `dlygate4sd1_1` from `both_b`, apart from the reset path. Each slow buffer is loaded by one `inv_1` input (2.3 fF) in place of the MIM capacitor. At 800 MHz `dwide` reads high for 44 and 51 ps of error and low for 26 and 29 ps at tt, and high for 59 and 61 ps and low for 34 and 36 ps at ss_cold, with `d4` early and late. The threshold is therefore 30 to 45 ps at tt, above the planned 28 ps, though it meets the rule of high at 60 ps and low at the locked residual. A load smaller than one gate input, or a faster delayed buffer, is needed to bring it to 28 ps.
