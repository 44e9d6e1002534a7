# pfet leakage at ff_hot

pfet_01v8 at L = 0.15 um leaks about 100 nA/um at ff_hot (1.98 V, 105 C), so the 270 um S1 switch alone would have drawn about 27 uA in power-down against the 5 uA of the specification. Every pfet in the power path and the clock path is 0.18 um long, which leaks 0.5 to 4 nA/um and costs S1 about 12% of its drive for the same width. S1 was widened to keep 18 ohm at ss_cold. Power-down leakage of the whole power path with HOLD high is then about 0.1 uA at ff_hot (scratch run of the power path alone, schematic).
