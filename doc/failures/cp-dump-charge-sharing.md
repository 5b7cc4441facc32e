# cp: dump nodes at fixed levels put charge on the outputs

The steering switches dumped the idle source current to vss and the idle sink current to vdd. Between pulses the source and sink nodes therefore sat near 0.95 V and 0.92 V whatever the output voltage was. Each pulse shared their capacitance (the junctions of every leg and code switch, tens of fF) with the output. With simultaneous 450 ps up and dn pulses at ip = 21 and ii = 13 the net charge was close to zero at VDD/2 but reached +56 fC (proportional) and +33 fC (integral) at 0.45 V and -42 fC and -24 fC at VDD - 0.45 V, at tt. A few tens of millivolts between the output and VDD/2 were enough for the integral pump to hold a static phase offset of about 100 ps.

Both dump switches now go to one node per pump that a unity-gain follower (a five-transistor amplifier with a wide lvt input pair) holds at the output voltage, with a MIM capacitor that carries the node through short single-sided pulses. The dump switches are the same size as the output switches, so the idle node drops match the conducting ones. This cut the net charge at the range ends by about 20 times. The follower loses about 20 mV of tracking at 0.45 V, where its tail runs out of headroom, and the remaining charge at VDD/2 of about -2 fC (proportional) and -1 fC (integral) still comes from the switching edges.
