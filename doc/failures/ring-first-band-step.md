# Ring first band step too large

With a 6.2 um MIM unit in the band bank, band 1 ran at 1/1.40 of band 0 at vci = VDD/2, above the 1.33 allowed for the first binary step. The fixed node load of band 0 (stage devices, wire and dummy loads, off switches) was smaller than the unit was sized against. The unit was cut to 5.6 um, which brings the step back under 1.33 and still leaves band 7 about 3.3 times slower than band 0.
