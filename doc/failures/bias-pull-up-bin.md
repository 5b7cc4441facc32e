# bias: very long PMOS fails the model check at ss

A `pfet_01v8` of W = 0.42 um and L = 20 um as the start-up pull-up fell into a model bin whose ss parameters give a negative Pclm, and ngspice stopped with a fatal BSIM4 parameter error at ss_cold. The pull-up is now L = 8 um, which passes at every corner and still limits the current to about 1 uA.
