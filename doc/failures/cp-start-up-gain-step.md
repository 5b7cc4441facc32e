# cp: first gain step taken on unsettled pumps

The sequencer raises `en_bias` at the start of `PRECHARGE` and takes the first gain step (`cal_dn` at CAL_CODE) 63 to 73 reference cycles later in the model runs at the four locked corners, 66 cycles (1.32 us) at ss_hot. At ss_hot the pumps' PMOS side then delivered only 0.625 of its settled current, and the NMOS side (`cal_up`, 45 cycles later) 1.001. The sum that the trim divides by read 0.80 of its settled value, so `ip` and `ii` came out about 1.25 times too large (`steps` deck, bias and pumps on transistors with `vci` and `vcp` held at VDD/2, `benches/run_local.sh ss_hot python3 benches/model.py` on commit a8dbee2). With the model's pumps following the same rise, the trimmed bandwidth at ss_hot ran 3.23 to 4.63 MHz over N = 8 to 16, against 2.64 to 3.65 MHz with the pumps settled at once in the CI run of commit d174e24.

## Cause

Both mirror gate buses start from their off state. `ibias` carries the gates of every NMOS leg (about 13 pF) and `pbias` those of every PMOS leg (about 27 pF), and the first cut slewed them with the bias's 10 uA. The cascode bias nodes `vcasp` and `vcasn`, each behind a 10 x 10 um MIM, were slewed by 2 uA. At ss_hot the PMOS side reached 2 % of its settled current only 2.1 us after `en_bias`, and the NMOS side overshot to 1.6 times its current at about 1 us while `vcasn` was still low. No bench saw it, because the pump decks enable the bias at the operating point and the model turned the pumps full on with `en_bias`.

## Fix

The bias's output mirror, both mirror diodes with their cascodes and code switches, and the cascode bias branch now carry four times their current at the same density (40 uA into `ibias`, 40 units in each diode, 8 units into `vcasp`). The unit current per leg stays 1 uA. Each side is within 2 % of its current 0.5 to 0.8 us after `en_bias` at the four locked corners (`rise` deck, schematic, through `benches/run_local.sh`). At ss_hot the model bench then read both gain steps at 1.32 and 2.22 us within 0.0003 % of their settled current, and the trimmed bandwidth 2.63 to 3.65 MHz, peaking 1.01 dB and lock in 5.58 us, as before the rise was modelled (`benches/run_local.sh ss_hot python3 benches/model.py` on the fixed version). The four branches draw about 70 uA more. In the clean-clone CI run of commit 1c66453 the row read at most 0.0006 % at the four corners, the core drew 4.36 mW in lock at tt against 4.23 mW in the CI run of commit d174e24, `heated_bw_low` read 2.07 MHz against 2.08, and every other row held.

The bench change came first. The `rise` deck fits each side's share of its current after `en_bias` into the model, and the `steps` deck takes both gain steps at the earliest times after `en_bias` that the logic takes them in the model runs, against the same steps 4 us later. Its gap is the row `gain_step_settled` (at most 2 %).
