# DLL detector offset from the reference edge time

The first detector clocked its two `dfrtp_1` flops straight from the reference flop's Q and from `d4`. The bench drove `d4` from a `buf_2`, whose edge is 26 ps (10 to 90 %), while the reference edge of a `dfxbp_1` into its matched load is about 110 ps. At tt and 800 MHz the reference flop's clock-to-output delay was 18.6 ps longer than the `d4` flop's, so up and dn had equal widths with `d4` about 18 ps late. A `clkbuf_1` in front of each clock input left 14.7 ps, because the buffer's own delay grows with its input edge time as the flop's does.

The clock inputs now go through two `inv_1` in series on each side. The first inverter adds about 0.08 ps of delay for every ps by which its input edge is slower (15.0 ps with a 283 ps `d4` edge and 6.1 ps with a 168 ps edge, against the 118 ps reference edge). The bench drives `d4` from a `buf_1` with 3.5 fF, which gives an edge close to the reference's, and the static offset is then under 2 ps at tt, ss_cold and ff_cold at 800 MHz. The line's fourth cell must deliver `d4` with an edge within about 25 ps of the reference edge to hold the offset within 2 ps.

The reference flop's output delay also follows its load at about 7.8 ps/fF at tt. Its wire load (`CREF`) is trimmed so that `ref` rises 1.9 ps after one period from `half` with `half` loaded by a `buf_2` input and 20 um of wire (3.9 fF). A different load on `half` moves the offset by the same 7.8 ps/fF, so `half` and `ref` must be matched within about 0.25 fF.
