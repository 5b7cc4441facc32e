# bias: beta-multiplier current spread and PMOS headroom

The first reference was a beta multiplier with `pfet_01v8` mirrors at L = 2 um. Those devices need a source-gate voltage near 1.3 V at 10 uA, so the mirror ran out of headroom and delivered about 4 uA at tt. Its current also scales as 1/(mu R^2) and spread from 2.5 uA (ss, -40 C) to 6.8 uA (ff, 125 C).

The mirrors are now `pfet_01v8_lvt`, and the reference is threshold-referenced, with the current set by Vgs(M1) over a `res_xhigh_po_0p35` resistor. The falling threshold and the falling resistance with temperature partly cancel, and the output measured 8.5 to 12.6 uA over the seven corners.
