# Ring supply sensitivity near the starving ceiling

The first sizing put the integral device close to its triode edge at vci = VDD/2, because a weak stage inverter needed a virtual supply within a few hundred millivolts of vdd. There the stage current follows the drain-source voltage of the starving pair, so (df/f)/(dV/V) reached 1.3 at tt with vci and vcp tracking vdd, against 0.3 allowed.

The stage inverters were moved to lvt devices and widened (16 um n, 32 um p) so the ring draws its current at a lower virtual supply, and both starving devices were lengthened to 1 um for output resistance. The figure is now 0.13 at tt. The price is a steeper control gain (about 2.2 of frequency per volt at mid-range rather than 1), because a starving device kept in saturation at a 0.9 V gate drive can't give a flatter curve.
