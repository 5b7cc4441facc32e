# cp: code-switch leakage unbalanced the pumps when hot

With minimum-length code switches, the switches of the unused legs leaked into the shared source and sink nodes at ff, 125 C. The PMOS side leaked more, so the dn current exceeded the up current by 6.5 % at VDD/2 and by 9.7 % at 0.45 V (ff_hot_low).

The code switches are now L = 0.5 um at the same width. Their drop is still a few millivolts, and the worst mismatch at ff_hot_low fell to 4.9 %. Longer current sources (L = 4 um) had already cut the mismatch at the range ends at the other corners.
