# VCO bench start-up from uic

The bench first started every run with `uic` and an initial condition on the virtual supply and the stage nodes. At tt, band 7 with the supply 3 % low stopped at 0.27 ps with "Timestep too small" in a stage PMOS, because the forced start state was inconsistent with the switched band capacitors. The runs now start from an operating point computed with the initial conditions held (no `uic`), and the virtual supply guess comes from a probe run, so each run settles within a few cycles.
