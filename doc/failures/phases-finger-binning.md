# phases: multi-finger devices abort a plain ngspice run

## Cause

The standard cells in phases and srlf were replaced by single transistors with `nf` fingers (an `inv_8` became one NMOS of W = 5.2 um, nf = 8 and one PMOS of W = 8 um, nf = 8). By default ngspice picks the model bin from the total width, so the 5.2 um device took the 5 to 7 um bin and then evaluated it at the 0.65 um finger width. The extrapolated parameters were unphysical (u0 negative), and the transient stopped with a BSIM4 parameter-check error before the first time point.

## Fix

Run every deck that includes these cells with `set ngbehavior=hsa` in its `.spiceinit`, as the PDK's own ngspice init file and signoff already do. In that mode ngspice bins each device by W/nf, which is the 0.65 um and 1 um finger width of the kit cells. A plain local run without that line fails loudly with the error above, so it cannot pass unnoticed.
