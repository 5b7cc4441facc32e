# logic: first band window on band 0 with the ring scaled three times

The band search now counts band 0 of the low range in its first window, to decide the current range. The logic bench's `cal_fast` case scales the ring three times at N = 8, so that every band is too fast, and band 0 then runs 2.6 GHz at VDD/2 in the tt figures. `fb` runs at 1.5 ns at N_CAL = 4, past the count clock's 3.3 ns, and the reference-loss monitor sees ten `fb` edges without a new reference count, its limit at N + 2. It flags the reference as lost 29 ns into the first window, and the sequencer restarts from precharge every 300 ns, so the loop never closes. Before the change the search never counted band 0 in this case.

No ring of this design runs there. The fastest band at VDD/2 is 1153 MHz at ff_cold on the extracted ring, which gives `fb` at 3.47 ns and six `fb` edges a reference period. Every band too fast at N = 8 needs band 7 above 533 MHz, and with the measured band spans of 4.0 to 5.5 that puts band 0 above 2.1 GHz, so no case can reach that branch within the count clock's constraint. The case stays in the bench as a listed miss.
