# logic: band tolerance narrower than half a band step

The band search flags `cal_error` when the kept band's count lies more than a fixed ratio from the target, and that ratio was 1.2, half of the first ring's band step of 1.33. The degenerated ring steps by 1.45 to 1.60 at the corners and 1.76 at ss, -40 C. At tt, N = 16, 800 MHz lies between band 1 (647 MHz at VDD/2) and band 0 (1011 MHz), 1.24 from the nearer band, so the model bench showed `cal_error` on a healthy part although the loop locked.

The tolerance is now 4/3, half of the widest step in ratio. The logic bench reads it from `pll_ctrl`, and its three calibrations that can't succeed still set `cal_error`.
