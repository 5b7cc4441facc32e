# divider: TSPC output node drooped while the clock was low

The first TSPC flop had the NMOS gated by the stage-2 node next to the output and the clocked NMOS below it. While the clock was low the stage-2 node is precharged high, so that NMOS connected the held output to the discharged node between the two devices. A held high output fell from 1.89 V to 1.53 V within half a period at tt, 2.25 GHz, and the downstream gates saw a slow, degraded level.

The clocked NMOS now sits next to the output, which isolates the output for the whole low phase. Each dynamic output drives one inverter only, and the logic reads the static copies `qb` and `qs`.
