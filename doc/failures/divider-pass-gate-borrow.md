# divider: pass-gate XOR fought itself in the borrow path

The first decrement logic built `q xor borrow` from two pass gates. Their selects came from a NOR3 of the slow `qs` copies and a NAND3 of the `qb` copies, which settled about 110 ps apart after the count wrapped from 0 to 15. For that time both pass gates conducted, the `qs3` and `qb3` inverters drove each other, `dec3` sat near 0.45 V, and bits 2 and 3 were sampled wrong (15 was followed by 2). At tt the counter failed above 2.0 GHz.

The XOR is now a static AOI22 fed by both polarities, so a skew between the selects only delays the result. The `qb` and `qs` inverters were doubled (1 um NMOS, 2 um PMOS) for their fan-out of four to five. The highest working clock at tt rose to 2.25 GHz.
