# Drive bench held both pairs at their crest

The first drive bench held the I and the Q pair both at their crest. The output then carried 1.41 times the envelope of a baseband tone pair of that peak, and at common modes of 1.6 V and above the balun output device reached 1.46 V at the fast corner, a case that no tone pair produces. The bench now holds I at its crest and Q at its common mode, the state of a tone pair when I peaks, and at 1.8 V and 1.0 V peak the balun output device now reaches 1.38 V instead of 1.46 V.

A tone passes through every level below its crest, and the largest Vce of the Gm device is not monotonic in the peak (1.57 V at 0.8 V peak and 1.53 V at 1.2 V, at 1.3 V common mode and the fast corner), so a drive range is checked at every peak up to its largest.

The figures come from `signoff sim crossings/haute_quad.toml drive` at the fast corner with bbcm from 1.3 to 1.8 V and bbpeak from 0.4 to 1.2 V, on 2026-12-22, before and after the change of the held levels, both with the mixer of eight instances a Gm device that preceded the merge of commit d5aa1c1.
