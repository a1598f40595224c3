# Rail held off during a fast supply ramp

In a 100 ns supply ramp VR jumped to about 1.9 V before the rail was enabled. The disable node was pulled up by a 40 um long PMOS, and the charge that forms its channel as VCC crosses threshold dragged the node about 0.45 V below ground. The inverter then released the pass-gate pull-up, the Miller capacitor held the pass gate low and the pass device conducted. The pull-up is now 20 um long, a 0.3 pF capacitor from VCC carries the disable node up with the supply, and the pass-gate pull-up is four times wider. The same pull-up and capacitor change was made on the bias start-up node. VR now stays below 0.11 V until the rail is enabled, at every corner.

The figures come from a supply-ramp deck of the bias and rail with a stand-in load, run at the three corners on 2026-12-21.
