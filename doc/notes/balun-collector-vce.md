# Balun collector-emitter voltage at large signals

Two devices of the balun came close to the 1.5 V limit once the output stage was driven toward compression. The output transistor reached 1.48 V at typical, because its current fell almost to zero at the signal trough and the cascode source then rose toward the gate voltage less one threshold. A 1.2 kohm bleed from that node to ground keeps about 0.8 mA in the cascode, and the output transistor now stays at or below 1.41 V through the compression point. The emitter follower reached 1.42 V at the cold corner with nominal signals, since its collector sat on VR while its emitter swung down. Its collector now sits on a node 0.23 V below VR, decoupled by 1 pF, and it stays below 1.44 V at -40 C and 3.6 V even with 0.5 V per side of static baseband.

The figures come from the p1db bench at typical and from a block deck of the mixer and balun with an ideal VR at -40 C and 3.6 V, both run on 2026-12-21.
